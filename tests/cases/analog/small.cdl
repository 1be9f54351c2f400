* small analog cell for the layout tests
.SUBCKT tessera_small_1 VBN VDD VSS
MN1 out in VSS VSS sg13_lv_nmos m=1 w=2u l=0.5u ng=1
MN2 in in VSS VSS sg13_lv_nmos m=1 w=1u
+ l=1u ng=1
MP1 out out VDD VDD sg13_lv_pmos m=2 w=2u l=0.5u ng=1
MP2 VBN out VDD VDD sg13_lv_pmos m=1 w=1u l=0.5u ng=1
MN3 VBN VBN VSS VSS sg13_lv_nmos m=1 w=1u l=1u ng=1
$ a resistor chain of two segments and a lone resistor
XR1 VDD mid VSS rhigh w=0.5u l=4u
XR2 mid in VSS rhigh w=0.5u l=3u
XR3 VDD VBN VSS rppd w=0.5u l=2u
MCAP VSS VBN VSS VSS sg13_lv_nmos m=1 w=3u l=2u ng=1
.ENDS
