* SUPPLY AND STATIC PINS
* The load code of the production table for the corner, and offset code 8 (no trim) in every
* slice, since no mismatch is simulated here.
vdd vdd 0 {vdd}
vlow static_low 0 0
vhigh static_high 0 {vdd}
.include stimulus/trims.inc
roff00 static_low OFFSET_TRIM0_0 50
roff01 static_low OFFSET_TRIM0_1 50
roff02 static_low OFFSET_TRIM0_2 50
roff03 static_high OFFSET_TRIM0_3 50
roff10 static_low OFFSET_TRIM1_0 50
roff11 static_low OFFSET_TRIM1_1 50
roff12 static_low OFFSET_TRIM1_2 50
roff13 static_high OFFSET_TRIM1_3 50
roff20 static_low OFFSET_TRIM2_0 50
roff21 static_low OFFSET_TRIM2_1 50
roff22 static_low OFFSET_TRIM2_2 50
roff23 static_high OFFSET_TRIM2_3 50
roff30 static_low OFFSET_TRIM3_0 50
roff31 static_low OFFSET_TRIM3_1 50
roff32 static_low OFFSET_TRIM3_2 50
roff33 static_high OFFSET_TRIM3_3 50

* MACRO
xmac CLK CE WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 Q0 Q1 Q2 Q3 PD CAL
+ LOAD_TRIM0 LOAD_TRIM1 LOAD_TRIM2
+ OFFSET_TRIM0_0 OFFSET_TRIM0_1 OFFSET_TRIM0_2 OFFSET_TRIM0_3 OFFSET_TRIM1_0 OFFSET_TRIM1_1 OFFSET_TRIM1_2 OFFSET_TRIM1_3
+ OFFSET_TRIM2_0 OFFSET_TRIM2_1 OFFSET_TRIM2_2 OFFSET_TRIM2_3 OFFSET_TRIM3_0 OFFSET_TRIM3_1 OFFSET_TRIM3_2 OFFSET_TRIM3_3
+ vdd 0 lean_column

* Q LOADS
* Next stage: a minimum inverter of the user's logic behind 75 um of wire, about 20 fF in all.
.subckt next_stage in vdd
xn out in 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cout out 0 2f
.ends
xload0 Q0 vdd next_stage
xload1 Q1 vdd next_stage
xload2 Q2 vdd next_stage
xload3 Q3 vdd next_stage
cwire0 Q0 0 15f
cwire1 Q1 0 15f
cwire2 Q2 0 15f
cwire3 Q3 0 15f
