* tessera_buf_1: Y = A on the universal body
.SUBCKT tessera_buf_1 A A_N Y Y_N VBN VDD VSS
*.PININFO A:I A_N:I Y:O Y_N:O VBN:I VDD:B VSS:B
* top level: pair 0 takes A, pairs 1 to 3 are off
MT0P Y_N A m00 VSS sg13_lv_nmos m=1 w=4u l=130n ng=1
MT0N Y A_N m00 VSS sg13_lv_nmos m=1 w=4u l=130n ng=1
MT1P Y_N VSS m01 VSS sg13_lv_nmos m=1 w=4u l=130n ng=1
MT1N Y VSS m01 VSS sg13_lv_nmos m=1 w=4u l=130n ng=1
MT2P Y_N VSS m10 VSS sg13_lv_nmos m=1 w=4u l=130n ng=1
MT2N Y VSS m10 VSS sg13_lv_nmos m=1 w=4u l=130n ng=1
MT3P Y_N VSS m11 VSS sg13_lv_nmos m=1 w=4u l=130n ng=1
MT3N Y VSS m11 VSS sg13_lv_nmos m=1 w=4u l=130n ng=1
* middle level: pair 0 tied to branch 0, pair 1 off
MM00 m00 VDD n0 VSS sg13_lv_nmos m=1 w=4u l=130n ng=1
MM01 m01 VSS n0 VSS sg13_lv_nmos m=1 w=4u l=130n ng=1
MM10 m10 VSS n1 VSS sg13_lv_nmos m=1 w=4u l=130n ng=1
MM11 m11 VSS n1 VSS sg13_lv_nmos m=1 w=4u l=130n ng=1
* bottom level tied to branch 0
MB0 n0 VDD t VSS sg13_lv_nmos m=1 w=4u l=130n ng=1
MB1 n1 VSS t VSS sg13_lv_nmos m=1 w=4u l=130n ng=1
* tail
MTAIL t VBN VSS VSS sg13_lv_nmos m=1 w=8u l=500n ng=2
* loads, three rppd segments each
XRP1 VDD yp1 VSS rppd w=0.5u l=4.6u
XRP2 yp1 yp2 VSS rppd w=0.5u l=4.6u
XRP3 yp2 Y VSS rppd w=0.5u l=4.6u
XRN1 VDD yn1 VSS rppd w=0.5u l=4.6u
XRN2 yn1 yn2 VSS rppd w=0.5u l=4.6u
XRN3 yn2 Y_N VSS rppd w=0.5u l=4.6u
.ENDS
