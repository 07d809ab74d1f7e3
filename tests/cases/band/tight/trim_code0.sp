* icemargin macro bench trim_code0
vmacro vdd_macro 0 1.8
.options klu method=gear bypass=0 reltol=1e-4
.control
tran 0.1n 1.50000e-08 0 10p uic
wrdata waves.txt clk wl15 sae
.endc
.end
