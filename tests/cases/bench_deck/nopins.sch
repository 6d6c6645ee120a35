v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -60 0 -30 {lab=TOP}
N 0 30 0 60 {lab=BOT}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.5e-6 l=2e-6 model=rppd body=BOT spiceprefix=X b=0 m=1}
