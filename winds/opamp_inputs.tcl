# Own op-amp: specification and design choices
#
# Units are SI except the lengths, in um. tools/process_params.tcl extracts
# the process parameters at exactly these lengths.

namespace eval ::winds::sizing {
    variable opamp {
        cl 5e-12
        gbw 25e6
        sr 20e6
        idd 600e-6
        pm 60
        gain 66
        vos_target 4.8e-3
        vin_min 1.15
        vin_max 2.15
        cc 1.2e-12
        gm6_ratio 10
        sr_margin 1.03
        idd_margin 1.0
        replica 20
        replicas {20 16 12 10 8 6 4}
        bias_lengths {0.5 0.75 1.0 1.5 2.0 2.5}
        sr_mismatch 1.10
        bias_ratio 8
        vov_bias 0.3
        length {m1 2.5 m3 1.2 m5 1.0 m6 0.5 m12 1.0}
    }
}
