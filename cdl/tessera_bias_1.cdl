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
MAR gar ref ac VSS sg13_lv_nmos m=1 w=1u l=2u ng=1
MAP gap rep ac VSS sg13_lv_nmos m=1 w=1u l=2u ng=1
MLR gar gar VDD VDD sg13_lv_pmos m=1 w=2u l=0.5u ng=1
MLP gap gap VDD VDD sg13_lv_pmos m=1 w=2u l=0.5u ng=1
MOR gmr gar VDD VDD sg13_lv_pmos m=2 w=2u l=0.5u ng=1
MOP VBN gap VDD VDD sg13_lv_pmos m=2 w=2u l=0.5u ng=1
MMR gmr gmr VSS VSS sg13_lv_nmos m=1 w=1u l=1u ng=1
MON VBN gmr VSS VSS sg13_lv_nmos m=1 w=1u l=1u ng=1
MAT ac bn VSS VSS sg13_lv_nmos m=1 w=1u l=1u ng=1
MAB bn bn VSS VSS sg13_lv_nmos m=1 w=1u l=1u ng=1
XRB1 VDD rb1 VSS rhigh w=0.5u l=4.9u
XRB2 rb1 rb2 VSS rhigh w=0.5u l=4.9u
XRB3 rb2 rb3 VSS rhigh w=0.5u l=4.9u
XRB4 rb3 bn VSS rhigh w=0.5u l=4.9u
* decoupling of VBN
MCAP VSS VBN VSS VSS sg13_lv_nmos m=1 w=10u l=5u ng=2
* PTAT loop, weak-inversion difference over XRP
MP1 pa pa VSS VSS sg13_lv_nmos m=1 w=4u l=1u ng=1
MPC1 pc pc pa VSS sg13_lv_nmos m=1 w=2u l=0.5u ng=1
MP2 p2 pa ps VSS sg13_lv_nmos m=4 w=4u l=1u ng=1
MPC2 pb pc p2 VSS sg13_lv_nmos m=4 w=2u l=0.5u ng=1
MPP1 pc pb VDD VDD sg13_lv_pmos m=1 w=2u l=2u ng=1
MPP2 pb pb VDD VDD sg13_lv_pmos m=1 w=2u l=2u ng=1
XRP1 ps rp1 VSS rhigh w=0.5u l=4.875u
XRP2 rp1 rp2 VSS rhigh w=0.5u l=4.875u
XRP3 rp2 VSS VSS rhigh w=0.5u l=4.875u
* CTAT loop, gate-source voltage of MC1 over XRC
MC1 cy cx VSS VSS sg13_lv_nmos m=1 w=4u l=1u ng=1
MC2 cz cy cx VSS sg13_lv_nmos m=1 w=16u l=0.5u ng=4
MCP1 cy cz VDD VDD sg13_lv_pmos m=4 w=2u l=2u ng=1
MCP2 cz cz VDD VDD sg13_lv_pmos m=4 w=2u l=2u ng=1
XRC1 cx rc1 VSS rhigh w=0.5u l=4.49u
XRC2 rc1 rc2 VSS rhigh w=0.5u l=4.49u
XRC3 rc2 rc3 VSS rhigh w=0.5u l=4.49u
XRC4 rc3 rc4 VSS rhigh w=0.5u l=4.49u
XRC5 rc4 VSS VSS rhigh w=0.5u l=4.49u
* flat sum of both loops into its stacked diode
MSC sa2 cz VDD VDD sg13_lv_pmos m=4 w=2u l=2u ng=1
MSP sa2 pb VDD VDD sg13_lv_pmos m=1 w=2u l=2u ng=1
MSA2 sa2 sa2 sa1 VSS sg13_lv_nmos m=1 w=4u l=0.5u ng=1
MSA1 sa1 sa1 VSS VSS sg13_lv_nmos m=1 w=4u l=1u ng=1
* PTAT copy less the flat sum, the excess into a weak stacked diode
MXP xn pb VDD VDD sg13_lv_pmos m=4 w=2u l=2u ng=1
MXA2 xn sa2 xa VSS sg13_lv_nmos m=1 w=4u l=0.5u ng=1
MXA1 xa sa1 VSS VSS sg13_lv_nmos m=1 w=4u l=1u ng=1
MXD2 xn xn xd VSS sg13_lv_nmos m=1 w=1u l=4u ng=1
MXD1 xd xd VSS VSS sg13_lv_nmos m=1 w=1u l=4u ng=1
* swing reference, the larger of the two currents through XRS
MOA2 ref sa2 oa VSS sg13_lv_nmos m=2 w=4u l=0.5u ng=1
MOA1 oa sa1 VSS VSS sg13_lv_nmos m=2 w=4u l=1u ng=1
MOD2 ref xn od VSS sg13_lv_nmos m=2 w=1u l=4u ng=1
MOD1 od xd VSS VSS sg13_lv_nmos m=2 w=1u l=4u ng=1
XRS1 VDD rs1 VSS rhigh w=0.5u l=4.51u
XRS2 rs1 ref VSS rhigh w=0.5u l=4.51u
* start-up of both loops
MSU1 sm cz VDD VDD sg13_lv_pmos m=2 w=2u l=2u ng=1
MSU2 sd pb sm VDD sg13_lv_pmos m=2 w=2u l=2u ng=1
MSU3 sd bn su VSS sg13_lv_nmos m=1 w=0.5u l=20u ng=1
MSU4 su bn VSS VSS sg13_lv_nmos m=1 w=0.5u l=20u ng=1
MSU5 cy sd VDD VDD sg13_lv_pmos m=1 w=0.5u l=10u ng=1
MSU6 pc sd VDD VDD sg13_lv_pmos m=1 w=0.5u l=10u ng=1
.ENDS
