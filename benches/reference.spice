* Bench reference: 10 uA from a pfet mirror on its own supply, so the pin rises
* to that rail when the bias block opens the IREF path
.subckt bench_reference out supply
iref_master gate 0 10u
xmaster gate gate supply supply sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 mult=1
xcopy out gate supply supply sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 mult=1
.ends bench_reference
