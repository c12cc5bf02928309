* top of the stage: bias, clocks, level shifters, core, trim drive and comparator

.subckt loicds inp inn outp outn vcm ibias clk rst_n trim0 trim1 trim2 trim3 trim4 trim5 trim6 pol
+ cmp_en cmp_out avdd avss dvdd dvss

xbias ibias vbn vbp vcn vcp vrefn vrefp vguard avdd avss bias

* phases and strobe at dvdd
xclock clk rst_n cmp_en p1_logic p1a_logic p2_logic p2a_logic strobe_logic dvdd dvss clock_gen

* up to avdd
* the phase and strobe lines drive switch gates and get the tapered cell, the trim and polarity
* lines only latch inputs
xshift_p1 p1_logic p1 p1b dvdd avdd avss level_shifter
xshift_p1a p1a_logic p1a p1ab dvdd avdd avss level_shifter
xshift_p2 p2_logic p2 p2b dvdd avdd avss level_shifter
xshift_p2a p2a_logic p2a p2ab dvdd avdd avss level_shifter
xshift_strobe strobe_logic strobe strobeb dvdd avdd avss level_shifter
xshift_t0 trim0 t0 t0b dvdd avdd avss control_shifter
xshift_t1 trim1 t1 t1b dvdd avdd avss control_shifter
xshift_t2 trim2 t2 t2b dvdd avdd avss control_shifter
xshift_t3 trim3 t3 t3b dvdd avdd avss control_shifter
xshift_t4 trim4 t4 t4b dvdd avdd avss control_shifter
xshift_t5 trim5 t5 t5b dvdd avdd avss control_shifter
xshift_t6 trim6 t6 t6b dvdd avdd avss control_shifter
xshift_pol pol pol_high pol_highb dvdd avdd avss control_shifter

xcore inp inn outp outn vcm vbn vbp vcn vcp vrefn vrefp vguard p1 p1b p1a p1ab p2 p2b p2a p2ab
+ plate_p0 plate_p1 plate_p2 plate_p3 plate_p4 plate_p5 plate_p6
+ plate_n0 plate_n1 plate_n2 plate_n3 plate_n4 plate_n5 plate_n6 avdd avss core

xdrive t0 t0b t1 t1b t2 t2b t3 t3b t4 t4b t5 t5b t6 t6b p1 p1b vbn
+ plate_p0 plate_p1 plate_p2 plate_p3 plate_p4 plate_p5 plate_p6
+ plate_n0 plate_n1 plate_n2 plate_n3 plate_n4 plate_n5 plate_n6 avdd avss trim_drive

xcomparator outp outn pol_high pol_highb strobe strobeb p1 p1b cmp_out dvdd avdd avss comparator

* estimated wire loads
* phase lines from the shifters to the core edge, about 150 um each, and p1 and p1b on to the
* trim drive, about 50 um more
cw_p1 p1 avss 20f
cw_p1b p1b avss 20f
cw_p2 p2 avss 15f
cw_p2b p2b avss 15f
cw_p1a p1a avss 15f
cw_p1ab p1ab avss 15f
cw_p2a p2a avss 15f
cw_p2ab p2ab avss 15f
cw_strobe strobe avss 10f
cw_outp outp avss 30f
cw_outn outn avss 30f
* plate lines from the trim drive to the core edge, about 100 um each; the dummy plates in the
* trim drive carry the same
cw_plate_p0 plate_p0 avss 8f
cw_plate_p1 plate_p1 avss 8f
cw_plate_p2 plate_p2 avss 8f
cw_plate_p3 plate_p3 avss 8f
cw_plate_p4 plate_p4 avss 8f
cw_plate_p5 plate_p5 avss 8f
cw_plate_p6 plate_p6 avss 8f
cw_plate_n0 plate_n0 avss 8f
cw_plate_n1 plate_n1 avss 8f
cw_plate_n2 plate_n2 avss 8f
cw_plate_n3 plate_n3 avss 8f
cw_plate_n4 plate_n4 avss 8f
cw_plate_n5 plate_n5 avss 8f
cw_plate_n6 plate_n6 avss 8f

.ends loicds
