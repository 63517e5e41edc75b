.subckt lean_column_ctrl CLK CE WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 PD CAL RBL WLR DONE0 DONE1 DONE2 DONE3
+ RA0 RA1 RA2 RA3 WL_EN PRE_N SEL0 SEL1 SEL2 SEL3 SEL_N0 SEL_N1 SEL_N2 SEL_N3 CSA_EN SAE WR_EN
+ DI0 DI1 DI2 DI3 CALS VBN PDI PDI_N VDDG VDD VSS

* BIAS AND POWER-DOWN
Xbias VBN PDI VDDG VDD VSS lean_column_ctrl_bias
Xpower PD PDI PDI_N VDDG VDD VSS lean_column_ctrl_power

* CYCLE CONTROL
Xlogic CLK CE WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 CAL RBL WLR DONE0 DONE1 DONE2 DONE3
+ RA0 RA1 RA2 RA3 WL_EN PRE_N SEL0 SEL1 SEL2 SEL3 SEL_N0 SEL_N1 SEL_N2 SEL_N3 CSA_EN SAE WR_EN
+ DI0 DI1 DI2 DI3 CALS PDI VDDG VDD VSS lean_column_ctrl_logic
.ends lean_column_ctrl

* REFERENCE CELL
* Beta multiplier on res_high_po with its unit output. The output device takes its gate from
* SENSE, so the boost copies can compare their own current against VBN at OUT.
.subckt lean_column_ctrl_bias_cell VBP VBNC VR OUT SENSE VDD_CELL VDD VSS
Xp1 VBNC VBP VDD_CELL VDD sky130_fd_pr__pfet_01v8 w=3 l=0.7 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ l=0.7 for the branch ratio, short enough for 1.4 V
Xp2 VBP VBP VDD_CELL VDD sky130_fd_pr__pfet_01v8 w=3 l=0.7 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as p1
Xn1 VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit current density at IREF/2
Xn2a VBP VBNC VR VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ K = 4 against n1
Xn2b VBP VBNC VR VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as n2a
Xn2c VBP VBNC VR VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as n2a
Xn2d VBP VBNC VR VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as n2a
Xr VR VSS VSS sky130_fd_pr__res_high_po w=0.35 l=33 $ 34 kohm, IREF about 5 uA at tt
Xpo OUT VBP VDD_CELL VDD sky130_fd_pr__pfet_01v8 w=6 l=0.7 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ twice p1, IREF
Xno OUT SENSE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the unit that defines VBN
.ends lean_column_ctrl_bias_cell

* REFERENCE
* The main cell alone sets VBN in operation. During a boost window after power-up or power-down
* exit, twelve copies of the cell (on VDDC) also drive VBN through the transmission gate, so that
* the decoupled VBN settles in well under 100 ns. The copies' header then fades, and the copies
* are off within about a microsecond of the window. Their output devices have their gates on VBN,
* and switched off at once they would enter triode together and pull VBN down by about 3%. Faded,
* their gate charge is absorbed by the main cell.
.subckt lean_column_ctrl_bias VBN PDI VDDG VDD VSS
* main cell
Xphm VDDM VSS VDDG VDD sky130_fd_pr__pfet_01v8 w=10 l=0.22 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same drop as the copy header, at 1/12 of its current
Xmain VBP VBNC VR VBN VBN VDDM VDD VSS lean_column_ctrl_bias_cell

* main start-up
Xpst ST SAN VDDG VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, on only in the boost window
Xnsense ST VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds ST low once the core runs
Xnkick VBP ST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ start-up kick

* boost copies
Xcopy0 VBPC VBNCC VRC Q VBN VDDC VDD VSS lean_column_ctrl_bias_cell
Xcopy1 VBPC VBNCC VRC Q VBN VDDC VDD VSS lean_column_ctrl_bias_cell
Xcopy2 VBPC VBNCC VRC Q VBN VDDC VDD VSS lean_column_ctrl_bias_cell
Xcopy3 VBPC VBNCC VRC Q VBN VDDC VDD VSS lean_column_ctrl_bias_cell
Xcopy4 VBPC VBNCC VRC Q VBN VDDC VDD VSS lean_column_ctrl_bias_cell
Xcopy5 VBPC VBNCC VRC Q VBN VDDC VDD VSS lean_column_ctrl_bias_cell
Xcopy6 VBPC VBNCC VRC Q VBN VDDC VDD VSS lean_column_ctrl_bias_cell
Xcopy7 VBPC VBNCC VRC Q VBN VDDC VDD VSS lean_column_ctrl_bias_cell
Xcopy8 VBPC VBNCC VRC Q VBN VDDC VDD VSS lean_column_ctrl_bias_cell
Xcopy9 VBPC VBNCC VRC Q VBN VDDC VDD VSS lean_column_ctrl_bias_cell
Xcopy10 VBPC VBNCC VRC Q VBN VDDC VDD VSS lean_column_ctrl_bias_cell
Xcopy11 VBPC VBNCC VRC Q VBN VDDC VDD VSS lean_column_ctrl_bias_cell
Xpcopyhead VDDC FADE VDDG VDD sky130_fd_pr__pfet_01v8 w=120 l=0.22 ad=34.8 as=34.8 pd=240.6 ps=240.6 $ under 10 mV at the copies' current, l=0.22 for leakage
Xpcst CST SAN VDDC VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, on in the window
Xncsense CST VBNCC VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ overrides pcst
Xnckick VBPC CST VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy start-up kick
Xncclr CST SK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeps the copy start-up off after the window

* copies to VBN
Xntg Q SA VBN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, its channel charge lands on VBN
Xptg Q SAN VBN VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as ntg

* copy fade
Xpfade FADEM VBP VDDG VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a fraction of a uA from the main core
Xpfadeen FADE KN FADEM VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ enable on the drain side, so VBP is not kicked
Xnfade FADE SA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ header on in the window
Xnfadeclr FADE PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ header on again at power-down exit
Xcfade VSS FADE VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.34 pF, copies off 0.9 to 1.3 us after the supply ramp, VBN dip under 1.3 %

* VBN precharge
Xpgv GV SAN VDDG VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so ngv wins below the target
Xngv GV VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four units, trips below VBN at every corner
Xnpre VDDG GV VBN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ follower, stops near 0.6 V at 1.4 V

* boost window
Xpw W VBP VDDG VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.7 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ IREF/12; W charges only once the core runs
Xcw W VSS sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ 0.16 pF, window 70 to 160 ns
Xnwclr W PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xiwn SX W VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xiwp SX W VDDG VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xixn SAN SX VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives ptg and the pull-ups
Xixp SAN SX VDDG VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the n-device
Xian SA SAN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives ntg and nfade
Xiap SA SAN VDDG VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the n-device
Xikn SK SA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xikp SK SA VDDG VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xinn KN SK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xinp KN SK VDDG VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* decoupling and power-down clamp
Xnvbnclr VBN PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l=0.5 keeps its leakage off VBN
Xcvbn0 VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 12 x 0.18 pF, about 3.3 pF on VBN in all
Xcvbn1 VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as cvbn0
Xcvbn2 VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as cvbn0
Xcvbn3 VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as cvbn0
Xcvbn4 VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as cvbn0
Xcvbn5 VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as cvbn0
Xcvbn6 VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as cvbn0
Xcvbn7 VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as cvbn0
Xcvbn8 VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as cvbn0
Xcvbn9 VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as cvbn0
Xcvbn10 VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as cvbn0
Xcvbn11 VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as cvbn0
.ends lean_column_ctrl_bias

* POWER
* PD buffers on VDD, the VDDG header with its clamp, and VDDG decoupling.
.subckt lean_column_ctrl_power PD PDI PDI_N VDDG VDD VSS
* PD buffers
Xb1n PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input stage
Xb1p PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.22 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ l=0.22, off in power-down with VDD on its source
Xb2n PDC PDB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fanout 3
Xb2p PDC PDB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the n-device
Xb3n PDI_N PDC VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ row footers, about 0.5 pF
Xb3p PDI_N PDC VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.22 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ l=0.22, off in power-down with VDD on its source
Xb4n PDD PDC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fanout 3
Xb4p PDD PDC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.22 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ l=0.22, off in power-down with VDD on its source
Xb5n PDI PDD VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ header and row headers, about 2.3 pF
Xb5p PDI PDD VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ twice the n-device

* header and clamp
Xphead0 VDDG PDI VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=0.22 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ 16 x 50 um: 35 mV at 3 mA, 1.4 V, ss
Xphead1 VDDG PDI VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=0.22 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ as phead0
Xphead2 VDDG PDI VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=0.22 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ as phead0
Xphead3 VDDG PDI VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=0.22 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ as phead0
Xphead4 VDDG PDI VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=0.22 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ as phead0
Xphead5 VDDG PDI VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=0.22 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ as phead0
Xphead6 VDDG PDI VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=0.22 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ as phead0
Xphead7 VDDG PDI VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=0.22 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ as phead0
Xphead8 VDDG PDI VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=0.22 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ as phead0
Xphead9 VDDG PDI VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=0.22 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ as phead0
Xphead10 VDDG PDI VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=0.22 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ as phead0
Xphead11 VDDG PDI VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=0.22 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ as phead0
Xphead12 VDDG PDI VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=0.22 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ as phead0
Xphead13 VDDG PDI VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=0.22 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ as phead0
Xphead14 VDDG PDI VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=0.22 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ as phead0
Xphead15 VDDG PDI VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=0.22 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ as phead0
Xnclamp VDDG PDI VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ empties VDDG in power-down

* VDDG decoupling
Xcvddg0 VSS VDDG VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 6 x 0.85 pF
Xcvddg1 VSS VDDG VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as cvddg0
Xcvddg2 VSS VDDG VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as cvddg0
Xcvddg3 VSS VDDG VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as cvddg0
Xcvddg4 VSS VDDG VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as cvddg0
Xcvddg5 VSS VDDG VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as cvddg0
.ends lean_column_ctrl_power

* GATES
* VP is the PMOS source rail (VDD or VDDG), VB the n-well (always VDD)
.subckt lean_column_ctrl_inv A Y VP VB VSS wn=0.42 wp=0.84 lp=0.15
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp Y A VP VB sky130_fd_pr__pfet_01v8 w={wp} l={lp} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.subckt lean_column_ctrl_buf A Y VP VB VSS
xi1 A m VP VB VSS lean_column_ctrl_inv
xi2 m Y VP VB VSS lean_column_ctrl_inv
.ends

.subckt lean_column_ctrl_nand2 A B Y VP VB VSS wn=0.84 wp=0.84 lp=0.15
xn1 Y A n1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.15*wn} pd={2*(wn+0.29)} ps={wn+0.3}
xn2 n1 B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.15*wn} as={0.29*wn} pd={wn+0.3} ps={2*(wn+0.29)}
xp1 Y A VP VB sky130_fd_pr__pfet_01v8 w={wp} l={lp} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xp2 Y B VP VB sky130_fd_pr__pfet_01v8 w={wp} l={lp} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.subckt lean_column_ctrl_nand3 A B C Y VP VB VSS wn=1.26 wp=0.84 lp=0.15
xn1 Y A n1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.15*wn} pd={2*(wn+0.29)} ps={wn+0.3}
xn2 n1 B n2 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.15*wn} as={0.15*wn} pd={wn+0.3} ps={wn+0.3}
xn3 n2 C VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.15*wn} as={0.29*wn} pd={wn+0.3} ps={2*(wn+0.29)}
xp1 Y A VP VB sky130_fd_pr__pfet_01v8 w={wp} l={lp} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xp2 Y B VP VB sky130_fd_pr__pfet_01v8 w={wp} l={lp} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xp3 Y C VP VB sky130_fd_pr__pfet_01v8 w={wp} l={lp} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.subckt lean_column_ctrl_nand4 A B C D Y VP VB VSS wn=1.68 wp=0.84 lp=0.15
xn1 Y A n1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.15*wn} pd={2*(wn+0.29)} ps={wn+0.3}
xn2 n1 B n2 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.15*wn} as={0.15*wn} pd={wn+0.3} ps={wn+0.3}
xn3 n2 C n3 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.15*wn} as={0.15*wn} pd={wn+0.3} ps={wn+0.3}
xn4 n3 D VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.15*wn} as={0.29*wn} pd={wn+0.3} ps={2*(wn+0.29)}
xp1 Y A VP VB sky130_fd_pr__pfet_01v8 w={wp} l={lp} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xp2 Y B VP VB sky130_fd_pr__pfet_01v8 w={wp} l={lp} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xp3 Y C VP VB sky130_fd_pr__pfet_01v8 w={wp} l={lp} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xp4 Y D VP VB sky130_fd_pr__pfet_01v8 w={wp} l={lp} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.subckt lean_column_ctrl_nor2 A B Y VP VB VSS wn=0.42 wp=1.68 lp=0.15
xn1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xn2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp1 p1 A VP VB sky130_fd_pr__pfet_01v8 w={wp} l={lp} ad={0.15*wp} as={0.29*wp} pd={wp+0.3} ps={2*(wp+0.29)}
xp2 Y B p1 VB sky130_fd_pr__pfet_01v8 w={wp} l={lp} ad={0.29*wp} as={0.15*wp} pd={2*(wp+0.29)} ps={wp+0.3}
.ends

.subckt lean_column_ctrl_nor3 A B C Y VP VB VSS wn=0.42 wp=2.52 lp=0.15
xn1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xn2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xn3 Y C VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp1 p1 A VP VB sky130_fd_pr__pfet_01v8 w={wp} l={lp} ad={0.15*wp} as={0.29*wp} pd={wp+0.3} ps={2*(wp+0.29)}
xp2 p2 B p1 VB sky130_fd_pr__pfet_01v8 w={wp} l={lp} ad={0.15*wp} as={0.15*wp} pd={wp+0.3} ps={wp+0.3}
xp3 Y C p2 VB sky130_fd_pr__pfet_01v8 w={wp} l={lp} ad={0.29*wp} as={0.15*wp} pd={2*(wp+0.29)} ps={wp+0.3}
.ends

* transparent while OPEN is high, C2MOS keeper while low
.subckt lean_column_ctrl_latch D Q QN OPEN OPEN_N VP VB VSS
xtn D OPEN m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp D OPEN_N m VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1 m QN VP VB VSS lean_column_ctrl_inv wn=0.42 wp=0.84
xkp1 k1 QN VP VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=0.72
xkp2 m OPEN k1 VB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=0.72
xkn2 m OPEN_N k2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=0.72
xkn1 k2 QN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.72 ps=1.42
xi2 QN Q VP VB VSS lean_column_ctrl_inv wn=0.42 wp=0.84
.ends

* CONTROL LOGIC
.subckt lean_column_ctrl_logic CLK CE WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 CAL RBL WLR DONE0 DONE1 DONE2 DONE3
+ RA0 RA1 RA2 RA3 WL_EN PRE_N SEL0 SEL1 SEL2 SEL3 SEL_N0 SEL_N1 SEL_N2 SEL_N3 CSA_EN SAE WR_EN
+ DI0 DI1 DI2 DI3 CALS PDI VDDG VDD VSS

* clock buffer
xck1 CLK ckn VDDG VDD VSS lean_column_ctrl_inv wn=0.84 wp=1.68
xck2 ckn ck VDDG VDD VSS lean_column_ctrl_inv wn=0.84 wp=1.68

* input buffers
* Two inverters in front of every latch add about one gate delay of hold margin at the pins.
xib0 A0 a0_b VDDG VDD VSS lean_column_ctrl_buf
xib1 A1 a1_b VDDG VDD VSS lean_column_ctrl_buf
xib2 A2 a2_b VDDG VDD VSS lean_column_ctrl_buf
xib3 A3 a3_b VDDG VDD VSS lean_column_ctrl_buf
xib4 A4 a4_b VDDG VDD VSS lean_column_ctrl_buf
xib5 A5 a5_b VDDG VDD VSS lean_column_ctrl_buf
xibw WE we_b VDDG VDD VSS lean_column_ctrl_buf
xibc CE ce_b VDDG VDD VSS lean_column_ctrl_buf
xibd0 D0 d0_b VDDG VDD VSS lean_column_ctrl_buf
xibd1 D1 d1_b VDDG VDD VSS lean_column_ctrl_buf
xibd2 D2 d2_b VDDG VDD VSS lean_column_ctrl_buf
xibd3 D3 d3_b VDDG VDD VSS lean_column_ctrl_buf
xibcal CAL cal_pin_b VDDG VDD VSS lean_column_ctrl_buf

* input latches, held shut until the wordline is down
* The CLK pin drives the NOR directly, so the latches shut two gate delays after the edge.
xop1 CLK busyg WLR lopen VDDG VDD VSS lean_column_ctrl_nor3 wn=2 wp=4
xop2 lopen lopen_n VDDG VDD VSS lean_column_ctrl_inv wn=1.26 wp=2.52
xla0 a0_b a0_l a0_ln lopen lopen_n VDDG VDD VSS lean_column_ctrl_latch
xla1 a1_b a1_l a1_ln lopen lopen_n VDDG VDD VSS lean_column_ctrl_latch
xla2 a2_b ra0_i ra0_n lopen lopen_n VDDG VDD VSS lean_column_ctrl_latch
xla3 a3_b ra1_i ra1_n lopen lopen_n VDDG VDD VSS lean_column_ctrl_latch
xla4 a4_b ra2_i ra2_n lopen lopen_n VDDG VDD VSS lean_column_ctrl_latch
xla5 a5_b ra3_i ra3_n lopen lopen_n VDDG VDD VSS lean_column_ctrl_latch
xlwe we_b we_l we_ln lopen lopen_n VDDG VDD VSS lean_column_ctrl_latch
xlce ce_b ce_l ce_ln lopen lopen_n VDDG VDD VSS lean_column_ctrl_latch
xld0 d0_b di0_i di0_n lopen lopen_n VDDG VDD VSS lean_column_ctrl_latch
xld1 d1_b di1_i di1_n lopen lopen_n VDDG VDD VSS lean_column_ctrl_latch
xld2 d2_b di2_i di2_n lopen lopen_n VDDG VDD VSS lean_column_ctrl_latch
xld3 d3_b di3_i di3_n lopen lopen_n VDDG VDD VSS lean_column_ctrl_latch
xlcal cal_pin_b cal_l cal_ln lopen lopen_n VDDG VDD VSS lean_column_ctrl_latch

* latched outputs
xra0 ra0_n RA0 VDDG VDD VSS lean_column_ctrl_inv wn=0.84 wp=1.68
xra1 ra1_n RA1 VDDG VDD VSS lean_column_ctrl_inv wn=0.84 wp=1.68
xra2 ra2_n RA2 VDDG VDD VSS lean_column_ctrl_inv wn=0.84 wp=1.68
xra3 ra3_n RA3 VDDG VDD VSS lean_column_ctrl_inv wn=0.84 wp=1.68
xdi0 di0_n DI0 VDDG VDD VSS lean_column_ctrl_inv
xdi1 di1_n DI1 VDDG VDD VSS lean_column_ctrl_inv
xdi2 di2_n DI2 VDDG VDD VSS lean_column_ctrl_inv
xdi3 di3_n DI3 VDDG VDD VSS lean_column_ctrl_inv

* mode
* CAL is latched with the other pins, so a CAL edge launched after a clock edge acts from the next
* cycle on and never turns the cycle in progress into a calibration.
xcal1 cal_l cal_bn VDDG VDD VSS lean_column_ctrl_inv
xcal2 cal_bn cal_b VDDG VDD VSS lean_column_ctrl_inv wn=0.84 wp=1.68
xcal3 cal_bn CALS VDDG VDD VSS lean_column_ctrl_inv wn=0.84 wp=1.68

* strobe: a pulse of four inverter delays after the latches have shut
xdl1 ck ckd1 VDDG VDD VSS lean_column_ctrl_inv lp=0.3
xdl2 ckd1 ckd2 VDDG VDD VSS lean_column_ctrl_inv lp=0.3
xdl3 ckd2 ckd3 VDDG VDD VSS lean_column_ctrl_inv lp=0.3
xdl4 ckd3 ckd VDDG VDD VSS lean_column_ctrl_inv lp=0.3
xpls ckn ckd pulse VDDG VDD VSS lean_column_ctrl_nor2

* cycle end
xwe1 we_l cal_bn ckn wend_n VDDG VDD VSS lean_column_ctrl_nand3
xend wend_n late_n cycle_end VDDG VDD VSS lean_column_ctrl_nand2
xdn1 DONE0 DONE1 done01_n VDDG VDD VSS lean_column_ctrl_nand2
xdn2 DONE2 DONE3 done23_n VDDG VDD VSS lean_column_ctrl_nand2
xdn3 done01_n done23_n all_done VDDG VDD VSS lean_column_ctrl_nor2
xdn4 all_done all_done_n VDDG VDD VSS lean_column_ctrl_inv wn=0.84 wp=1.68 $ drives the ends of WL_EN and CSA_EN

* backstop
* A read or CAL cycle that is still busy a fixed delay after CLK falls is ended there, whatever SAE
* and DONE do, so that its wordline and CSA are off and the bitlines are restored before the next
* rising edge, and the input latches take the next cycle's pins. The delay covers the CAL decision,
* which starts at the falling edge. The RC node is emptied while CLK is high and late_n rises with
* the clock edge, so the strobe of the next cycle always finds the reset released. The backstop
* takes CLK from the pin through its own inverter, to keep its load off the strobe path.
xbk0 CLK late_ckn VDDG VDD VSS lean_column_ctrl_inv
xbkr late_ckn late_rc VSS sky130_fd_pr__res_high_po w=0.35 l=130 $ about 130 kohm, small C keeps the energy a cycle near 0.05 pJ
xbkc late_rc VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ about 20 fF
xbkn late_rc CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ empties the node while CLK is high
xbki1 late_rc late_rcn VDDG VDD VSS lean_column_ctrl_inv wn=0.42 wp=0.42 lp=0.5
xbki2 late_rcn late_rcb VDDG VDD VSS lean_column_ctrl_inv
xbkl late_ckn late_rcb late_n VDDG VDD VSS lean_column_ctrl_nand2

* CYCLE STATE
* On the ungated supply with PD isolation: rdy is low from power-down until the wake delay has run out.
xset pulse ce_l rdy set_n VDD VDD VSS lean_column_ctrl_nand3 lp=0.22
xrst all_done cycle_end rdy_n rst_n VDD VDD VSS lean_column_ctrl_nor3 wp=3 lp=0.22
xbs1 set_n busy_n busy VDD VDD VSS lean_column_ctrl_nand2 lp=0.22
xbs2 rst_n busy busy_n VDD VDD VSS lean_column_ctrl_nand2 lp=0.22

* wake delay, about 40 ns from PD falling
xwk1 wtop PDI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.22 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwkr wtop wk VSS sky130_fd_pr__res_high_po w=0.35 l=140
xwk2 wk PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwkc wk VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xwk3 wk rdy_n VDD VDD VSS lean_column_ctrl_inv lp=0.22
xwk4 rdy_n rdy VDD VDD VSS lean_column_ctrl_inv lp=0.22

* busy into the gated domain
xbg1 busy busyg_n VDDG VDD VSS lean_column_ctrl_inv wn=0.84 wp=1.68
xbg2 busyg_n busyg VDDG VDD VSS lean_column_ctrl_inv wn=1.68 wp=3.36

* ENABLES
* The wordline and the CSA end as soon as every slice has decided, without waiting for the cycle
* state to reset.
xwl1 busyg cal_bn all_done_n wl_en_n VDDG VDD VSS lean_column_ctrl_nand3 wn=1.68 $ a little stronger than a NAND2, WL_EN rise on the access path
xwl2 wl_en_n WL_EN VDDG VDD VSS lean_column_ctrl_inv wn=0.84 wp=1.68
xcs1 we_l cal_bn rdcal VDDG VDD VSS lean_column_ctrl_nand2
xcs2 busyg rdcal all_done_n csa_en_n VDDG VDD VSS lean_column_ctrl_nand3 wn=1.68 $ as xwl1

* precharge after the wordline
* Precharge returns only once the replica wordline, which falls with the selected row, is low.
* A precharge device that pulls a half-selected column's discharged bitline up through a still
* open access device can flip the cell at fs.
xwlr1 WLR wlr_n VDDG VDD VSS lean_column_ctrl_inv wn=1 wp=0.42 $ low switch point, wlr_n rises only once WLR is well down
xwlr2 wlr_n wlr_high VDDG VDD VSS lean_column_ctrl_inv
xwlr3 wlr_high wlr_low VDDG VDD VSS lean_column_ctrl_inv wn=0.84 wp=1.68 $ drives the precharge gate
xpre busyg_n wlr_low PRE_N VDDG VDD VSS lean_column_ctrl_nand2 wn=3.36 wp=6.72 $ loads busyg_n as the inverter before, so the strobe is not slowed; the return of precharge is not timed
xcs3 csa_en_n CSA_EN VDDG VDD VSS lean_column_ctrl_inv wn=1.68 wp=3.36
xwr1 busyg we_l cal_bn wr_en_n VDDG VDD VSS lean_column_ctrl_nand3
xwr2 wr_en_n WR_EN VDDG VDD VSS lean_column_ctrl_inv wn=1.68 wp=3.36

* column select
xsl0 busyg cal_bn a1_ln a0_ln SEL_N0 VDDG VDD VSS lean_column_ctrl_nand4
xsl1 busyg cal_bn a1_ln a0_l SEL_N1 VDDG VDD VSS lean_column_ctrl_nand4
xsl2 busyg cal_bn a1_l a0_ln SEL_N2 VDDG VDD VSS lean_column_ctrl_nand4
xsl3 busyg cal_bn a1_l a0_l SEL_N3 VDDG VDD VSS lean_column_ctrl_nand4
xsi0 SEL_N0 SEL0 VDDG VDD VSS lean_column_ctrl_inv wn=0.84 wp=1.68
xsi1 SEL_N1 SEL1 VDDG VDD VSS lean_column_ctrl_inv wn=0.84 wp=1.68
xsi2 SEL_N2 SEL2 VDDG VDD VSS lean_column_ctrl_inv wn=0.84 wp=1.68
xsi3 SEL_N3 SEL3 VDDG VDD VSS lean_column_ctrl_inv wn=0.84 wp=1.68

* replica bitline precharge, delay capacitor and detector
* The capacitor makes the replica fall about as slowly as the sense outputs develop, so SAE
* comes about 1.3 ns after the wordline at tt and 3.4 ns at ss, 1.4 V, 0 C.
xrbp RBL PRE_N VDDG VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrbc RBL VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xrbd RBL rbld VDDG VDD VSS lean_column_ctrl_inv wn=0.84 wp=0.42

* sense enable: replica in a read, falling clock in CAL
xsa1 busyg we_ln cal_bn rbld sae_rd_n VDDG VDD VSS lean_column_ctrl_nand4
xsa2 busyg cal_b ckn sae_cal_n VDDG VDD VSS lean_column_ctrl_nand3
xsa3 sae_rd_n sae_cal_n sae_x VDDG VDD VSS lean_column_ctrl_nand2
xsa4 sae_x sae_b VDDG VDD VSS lean_column_ctrl_inv wn=0.84 wp=1.68
xsa5 sae_b SAE VDDG VDD VSS lean_column_ctrl_inv wn=1.68 wp=3.36
.ends
