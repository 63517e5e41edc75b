* Written for tests/test_wiring.py: every net with a target, with known wiring. so carries 3.5 fF in
* all (1.0 to sob, 2.0 to VSS, 0.5 to x) and sob 1.75 fF; x carries 13.0 fF (over the 12 fF target).
.subckt known so sob x y
Cw0 so sob 1e-15
Cw1 so VSS 2e-15
Cw2 sob VDD 0.5e-15
Cw3 x VSS 12.5e-15
Cw4 x so 0.5e-15
Cw5 y sob 0.25e-15
Cw6 high_x VSS 1e-15
Cw7 high_y VSS 1e-15
Cw8 low_x VSS 1e-15
Cw9 low_y VSS 1e-15
Cw10 high_n_x VSS 1e-15
Cw11 high_n_y VSS 1e-15
Cw12 set_n VSS 1e-15
Cw13 reset_n VSS 1e-15
Cw14 DONE VSS 1e-15
Cw15 done_n VSS 1e-15
Cw16 tail_n VSS 1e-15
Cw17 trim_d0 VSS 1e-15
Cw18 trim_d1 VSS 1e-15
Cw19 trim_d2 VSS 1e-15
Cw20 trim_d3 VSS 1e-15
Cw21 trim_df VSS 1e-15
Cw22 trim_dh VSS 5e-15
.ends
