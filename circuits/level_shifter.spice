.subckt level_shifter in out outb dvdd avdd avss

* input phase split
xinp inb in dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xinn inb in avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1

* cross-coupled stage
* the pull-downs see only dvdd on their gates while the long pmos keep the full avdd drive,
* so the nmos are made wide and the pmos weak to flip at ss -40 C with 1.08 V against 3.6 V
xn1 a in avss avss sg13_hv_nmos w=6u l=0.45u ng=2
xn2 b inb avss avss sg13_hv_nmos w=6u l=0.45u ng=2
xp1 a b avdd avdd sg13_hv_pmos w=0.3u l=1.5u ng=1
xp2 b a avdd avdd sg13_hv_pmos w=0.3u l=1.5u ng=1

* out path, four stages from b
* taper of about 3 into drivers sized for the 0.25 pF p1 and p2 lines
xi1p x1 b avdd avdd sg13_hv_pmos w=1.2u l=0.45u ng=1
xi1n x1 b avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1
xi2p x2 x1 avdd avdd sg13_hv_pmos w=3u l=0.45u ng=1
xi2n x2 x1 avss avss sg13_hv_nmos w=1.2u l=0.45u ng=1
xi3p x3 x2 avdd avdd sg13_hv_pmos w=8u l=0.45u ng=2
xi3n x3 x2 avss avss sg13_hv_nmos w=3u l=0.45u ng=1
xdp out x3 avdd avdd sg13_hv_pmos w=24u l=0.45u ng=6
xdn out x3 avss avss sg13_hv_nmos w=9u l=0.45u ng=3

* outb path, three stages from b
* one stage less with a steeper taper keeps outb within about 0.1 ns of out
xj2p y2 x1 avdd avdd sg13_hv_pmos w=5u l=0.45u ng=1
xj2n y2 x1 avss avss sg13_hv_nmos w=2u l=0.45u ng=1
xdbp outb y2 avdd avdd sg13_hv_pmos w=24u l=0.45u ng=6
xdbn outb y2 avss avss sg13_hv_nmos w=9u l=0.45u ng=3

* estimated wire loads
cwa a avss 1f
cwb b avss 1f
cwo out avss 5f
cwob outb avss 5f

.ends level_shifter
