* tessera_bias_1: replica bias of tail and load, written by hand
.SUBCKT tessera_bias_1 VBN VDD VSS
*.PININFO VBN:O VDD:B VSS:B
* replica of the body stack, gates at VDD, tail on VBN
XRL1 VDD rl1 VSS rppd w=0.5u l=4.6u
XRL2 rl1 rl2 VSS rppd w=0.5u l=4.6u
XRL3 rl2 rep VSS rppd w=0.5u l=4.6u
MRT rep VDD rm VSS sg13_lv_nmos m=1 w=6u l=0.13u ng=1
MRM rm VDD rb VSS sg13_lv_nmos m=1 w=6u l=0.13u ng=1
MRB rb VDD rt VSS sg13_lv_nmos m=1 w=4u l=0.13u ng=1
MRTAIL rt VBN rts VSS sg13_lv_nmos m=1 w=8u l=0.5u ng=2
XRRT rts VSS VSS rppd w=0.5u l=1.75u
* amplifier, rep against ref, output on VBN
MAR gar ref ac VSS sg13_lv_nmos m=1 w=10u l=2.5u ng=1
MAP gap rep ac VSS sg13_lv_nmos m=1 w=10u l=2.5u ng=1
MLR gar gar VDD VDD sg13_lv_pmos m=3 w=3u l=1u ng=1
MLP gap gap VDD VDD sg13_lv_pmos m=3 w=3u l=1u ng=1
MOR gmr gar VDD VDD sg13_lv_pmos m=3 w=3u l=1u ng=1
MOP VBN gap VDD VDD sg13_lv_pmos m=3 w=3u l=1u ng=1
MMR gmr gmr VSS VSS sg13_lv_nmos m=1 w=1.5u l=6u ng=1
MON VBN gmr VSS VSS sg13_lv_nmos m=1 w=1.5u l=6u ng=1
MAT ac bn VSS VSS sg13_lv_nmos m=1 w=1u l=4u ng=1
MAB bn bn VSS VSS sg13_lv_nmos m=1 w=1u l=1u ng=1
XRB1 VDD rb1 VSS rhigh w=0.5u l=4.9u
XRB2 rb1 rb2 VSS rhigh w=0.5u l=4.9u
XRB3 rb2 rb3 VSS rhigh w=0.5u l=4.9u
XRB4 rb3 bn VSS rhigh w=0.5u l=4.9u
* decoupling of VBN, with a series resistor for a zero below the amplifier poles
MCAP vz VBN vz VSS sg13_lv_nmos m=1 w=10u l=6u ng=2
XRZ vz VSS VSS rhigh w=0.5u l=2.5u
* PTAT loop, weak-inversion difference over XRP
MP1 pa pa VSS VSS sg13_lv_nmos m=1 w=10u l=1u ng=1
MPC1 pc pc pa VSS sg13_lv_nmos m=1 w=2u l=0.5u ng=1
MP2 p2 pa ps VSS sg13_lv_nmos m=8 w=10u l=1u ng=1
MPC2 pb pc p2 VSS sg13_lv_nmos m=8 w=2u l=0.5u ng=1
MPP1 pc pb VDD VDD sg13_lv_pmos m=1 w=3u l=3u ng=1
MPP2 pb pb VDD VDD sg13_lv_pmos m=1 w=3u l=3u ng=1
XRP1 ps rp1 VSS rppd w=0.5u l=5u
XRP2 rp1 rp2 VSS rppd w=0.5u l=5u
XRP3 rp2 rp3 VSS rppd w=0.5u l=5u
XRP4 rp3 rp4 VSS rppd w=0.5u l=5u
XRP5 rp4 rp5 VSS rppd w=0.5u l=5u
XRP6 rp5 rp6 VSS rppd w=0.5u l=5u
XRP7 rp6 rp7 VSS rppd w=0.5u l=5u
XRP8 rp7 rp8 VSS rppd w=0.5u l=5u
XRP9 rp8 rp9 VSS rppd w=0.5u l=5u
XRP10 rp9 VSS VSS rppd w=0.5u l=5u
* CTAT term, the gate-source voltage of MC1 over XRC, drawn through XRS by MC2
MCB cy pb VDD VDD sg13_lv_pmos m=3 w=2u l=2u ng=1
MC1 cy cx VSS VSS sg13_lv_nmos m=1 w=10u l=2u ng=1
MC2 ref cy cx VSS sg13_lv_nmos m=1 w=16u l=0.5u ng=4
XRC1 cx rc1 VSS rppd w=0.5u l=5u
XRC2 rc1 rc2 VSS rppd w=0.5u l=5u
XRC3 rc2 rc3 VSS rppd w=0.5u l=5u
XRC4 rc3 rc4 VSS rppd w=0.5u l=5u
XRC5 rc4 rc5 VSS rppd w=0.5u l=5u
XRC6 rc5 rc6 VSS rppd w=0.5u l=5u
XRC7 rc6 rc7 VSS rppd w=0.5u l=5u
XRC8 rc7 rc8 VSS rppd w=0.5u l=5u
XRC9 rc8 rc9 VSS rppd w=0.5u l=5u
XRC10 rc9 VSS VSS rppd w=0.5u l=5u
* PTAT term, a copy of the loop drawn through XRS
MSP sa pb VDD VDD sg13_lv_pmos m=1 w=1.9u l=2u ng=1
MSA sa sa VSS VSS sg13_lv_nmos m=1 w=1.5u l=6u ng=1
MOA ref sa VSS VSS sg13_lv_nmos m=1 w=1.5u l=6u ng=1
* excess of a PTAT copy over a copy of both terms, into a stacked diode and drawn through XRS
MXP xn pb VDD VDD sg13_lv_pmos m=8 w=1.9u l=2u ng=1
MXA xn sa VSS VSS sg13_lv_nmos m=2 w=1.5u l=6u ng=1
MXC xn cy xc VSS sg13_lv_nmos m=2 w=16u l=0.5u ng=4
XRX1 xc rx1 VSS rppd w=0.5u l=5u
XRX2 rx1 rx2 VSS rppd w=0.5u l=5u
XRX3 rx2 rx3 VSS rppd w=0.5u l=5u
XRX4 rx3 rx4 VSS rppd w=0.5u l=5u
XRX5 rx4 VSS VSS rppd w=0.5u l=5u
MXD2 xn xn xd VSS sg13_lv_nmos m=1 w=2u l=2u ng=1
MXD1 xd xd VSS VSS sg13_lv_nmos m=1 w=2u l=2u ng=1
MOD2 ref xn od VSS sg13_lv_nmos m=1 w=2u l=4u ng=1
MOD1 od xd VSS VSS sg13_lv_nmos m=1 w=2u l=4u ng=1
* swing resistor, from VDD to ref
XRS1 VDD rs1 VSS rppd w=0.5u l=5u
XRS2 rs1 rs2 VSS rppd w=0.5u l=5u
XRS3 rs2 rs3 VSS rppd w=0.5u l=5u
XRS4 rs3 rs4 VSS rppd w=0.5u l=5u
XRS5 rs4 rs5 VSS rppd w=0.5u l=5u
XRS6 rs5 rs6 VSS rppd w=0.5u l=5u
XRS7 rs6 rs7 VSS rppd w=0.5u l=5u
XRS8 rs7 rs8 VSS rppd w=0.5u l=5u
XRS9 rs8 ref VSS rppd w=0.5u l=5u
* start-up of the PTAT loop
MSU1 sd pb VDD VDD sg13_lv_pmos m=2 w=2u l=2u ng=1
MSU2 sd bn su VSS sg13_lv_nmos m=1 w=0.5u l=20u ng=1
MSU3 su bn VSS VSS sg13_lv_nmos m=1 w=0.5u l=20u ng=1
MSU4 pc sd VDD VDD sg13_lv_pmos m=1 w=0.5u l=10u ng=1
* start-up boost, extra amplifier tail current while VBN is low
MSB1 sv pb VDD VDD sg13_lv_pmos m=1 w=1u l=6u ng=1
MSB2 sv VBN VSS VSS sg13_lv_nmos m=1 w=1u l=5u ng=1
MSB3 ac sv VSS VSS sg13_lv_nmos m=1 w=2u l=2u ng=1
.ENDS
