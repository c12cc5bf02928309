.subckt control_shifter in out outb dvdd avdd avss

* input phase split
xinp inb in dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xinn inb in avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1

* cross-coupled stage, read directly
* the trim and polarity lines only feed the 2 fF data gates of the phase-1 latches and may take
* tens of ns, because they change at the clk rise and are read over the whole of phase 1. the
* pair is sized as in level_shifter to flip at ss -40 C with 1.08 V against 3.6 V
xn1 outb in avss avss sg13_hv_nmos w=6u l=0.45u ng=2
xn2 out inb avss avss sg13_hv_nmos w=6u l=0.45u ng=2
xp1 outb out avdd avdd sg13_hv_pmos w=0.3u l=1.5u ng=1
xp2 out outb avdd avdd sg13_hv_pmos w=0.3u l=1.5u ng=1

* estimated wire loads
* about 100 um to the latch in the core or the comparator
cwo out avss 8f
cwob outb avss 8f

.ends control_shifter
