.subckt clock_gen clk rst_n cmp_en p1 p1a p2 p2a strobe dvdd dvss

* input buffers
xckb ckb clk dvdd dvss clock_gen_inv
xck ck ckb dvdd dvss clock_gen_inv wn=1u wp=2u
xrst rst rst_n dvdd dvss clock_gen_inv
xrstn rstn rst dvdd dvss clock_gen_inv

* non-overlap loop, fed back from the final p1 and p2
xn1 n1 ckb p2 dvdd dvss clock_gen_nor
xn2 n2 ck p1 dvdd dvss clock_gen_nor
xd1 n1 t1 dvdd dvss clock_gen_gap
xd2 n2 t2 dvdd dvss clock_gen_gap

* advance taps
xa1 t1 t1d dvdd dvss clock_gen_advance
xa2 t2 t2d dvdd dvss clock_gen_advance
xo1 p1 t1 t1d dvdd dvss clock_gen_or
xo2 p2 t2 t2d dvdd dvss clock_gen_or
* 1a has no hold, but keeps an or gate with its second input tied low so that 1a and 2a
* leave the generator through the same gate and the same delay
xo1a p1a t1 dvss dvdd dvss clock_gen_or
xo2a p2a t2 hold2 dvdd dvss clock_gen_or

* start-up hold
* while rst_n is low and for four cycles after, hold2 keeps 2a on, so in each phase 1 both
* plate switches of c3 tie x to vcm, and in each phase 2 c2 closes the loop with c1 and c2
* charged from vcm, which keeps the outputs off the rails. 1a runs free: holding it in
* phase 2 too would leave the ota open loop with c2 on its output, and c2 would carry a
* rail into the first free phase 1. three flops count the clk rises after rst_n and also
* synchronise it. hold2 is dropped inside the phase 2 after the third rise, so 2a falls at
* its normal time on the fourth; its latch opens on the delayed tap, so that a hold never
* races its own phase into the or gate, and is also closed by clk because t2d stays high
* after clk rises and would release a cycle early.
xf1 dvdd q1 ck ckb rst rstn dvdd dvss clock_gen_dff
xf2 q1 q2 ck ckb rst rstn dvdd dvss clock_gen_dff
xf3 q2 q3 ck ckb rst rstn dvdd dvss clock_gen_dff
xq3 request q3 dvdd dvss clock_gen_inv
xe2 open2b t2d ckb dvdd dvss clock_gen_nand
xe2b open2 open2b dvdd dvss clock_gen_inv
xl2 request hold2 open2 rst dvdd dvss clock_gen_latch

* comparator strobe
* cmp_en is caught while phase 1 is high and passed on while clk is low, so the enable
* stays put for the whole strobe even though cmp_en moves after each clk rise.
xle1 cmp_en enable1 t1 dvss dvdd dvss clock_gen_latch
xle2 enable1 enable2 ckb dvss dvdd dvss clock_gen_latch
xsa strobeb ck enable2 dvdd dvss clock_gen_nand
xsb strobe strobeb dvdd dvss clock_gen_inv wn=1u wp=2u

* estimated wire loads
cwclk clk dvss 10f
cwrst rst_n dvss 10f
cwcmp cmp_en dvss 10f
cwp1 p1 dvss 5f
cwp1a p1a dvss 5f
cwp2 p2 dvss 5f
cwp2a p2a dvss 5f
cwst strobe dvss 5f

.ends clock_gen

.subckt clock_gen_inv y a vdd vss wn=0.5u wp=1u
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
.ends clock_gen_inv

.subckt clock_gen_nand y a b vdd vss
xpa y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpb y b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xna y a mid vss sg13_lv_nmos w=1u l=0.13u ng=1
xnb mid b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends clock_gen_nand

.subckt clock_gen_nor y a b vdd vss
xpa mid a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xpb y b mid vdd sg13_lv_pmos w=2u l=0.13u ng=1
xna y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnb y b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends clock_gen_nor

.subckt clock_gen_or y a b vdd vss
xnor yb a b vdd vss clock_gen_nor
xinv y yb vdd vss clock_gen_inv wn=1u wp=2u
.ends clock_gen_or

* rc delays track over corners better than inverter chains. the mim bottom plate sits on
* vss, so its plate parasitic is shorted.
.subckt clock_gen_gap a y vdd vss
xi1 m a vdd vss clock_gen_inv
* 39 k and 165 fF, about 4.5 ns of gap
xr m r vss rppd w=0.5u l=75u
xc r vss cap_cmim w=10.5u l=10.5u
* small, because it sees the slow rc edge
xi2 y r vdd vss clock_gen_inv wn=0.3u wp=0.6u
cw r vss 2f
.ends clock_gen_gap

.subckt clock_gen_advance a y vdd vss
xi1 m a vdd vss clock_gen_inv
* 39 k and 110 fF, about 3.5 ns of advance
xr m r vss rppd w=0.5u l=75u
xc r vss cap_cmim w=8.6u l=8.6u
* small, because it sees the slow rc edge
xi2 y r vdd vss clock_gen_inv wn=0.3u wp=0.6u
cw r vss 2f
.ends clock_gen_advance

.subckt clock_gen_latch d q en set vdd vss
xenb enb en vdd vss clock_gen_inv
xtp d enb l vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xtn d en l vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xx x l set vdd vss clock_gen_nor
xfp fb x vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xfn fb x vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xgp fb en l vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xgn fb enb l vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xq q x vdd vss clock_gen_inv
cwl l vss 1f
cwx x vss 1f
.ends clock_gen_latch

.subckt clock_gen_dff d q ck ckb rst rstn vdd vss
* master, open while ck is low
xmtp d ck m vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmtn d ckb m vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmx mb m rstn vdd vss clock_gen_nand
xmfp mf mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xmfn mf mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmgp mf ckb m vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xmgn mf ck m vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* slave, open while ck is high
xstp mb ckb s vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xstn mb ck s vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xsx q s rst vdd vss clock_gen_nor
xsfp sf q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xsfn sf q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xsgp sf ck s vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xsgn sf ckb s vss sg13_lv_nmos w=0.3u l=0.13u ng=1
cwm m vss 1f
cws s vss 1f
.ends clock_gen_dff
