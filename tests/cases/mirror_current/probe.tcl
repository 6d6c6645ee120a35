# The set that the random probe drew, and its output current in mA
set probe {type sg13_hv_nmos w 30.36 l 0.485 fingers 6 ratio 8 rows 1 dummies 1
    nets {ref M_REF out M_OUT s M_S} margin 2.3 width 0.69}
set probe_current 6.008
