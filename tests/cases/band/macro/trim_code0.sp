* icemargin macro bench trim_code0
vmacro vdd_macro 0 1.8
.options klu method=gear bypass=1 trtol=10 vntol=1e-4 abstol=1e-11
.control
tran 0.1n 1.50000e-08 0 2n uic
wrdata waves.txt clk wl15 sae
.endc
.end
