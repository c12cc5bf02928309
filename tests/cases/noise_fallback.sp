noise deck whose operating point falls back
* the plate between xin and xcouple has no dc path, so gmin and source stepping fail and ngspice
* takes its transient operating point
.include header.spice
.options reltol=1e-4 sparse
vdd vdd 0 3.3
vin in 0 dc 1.65 ac 1
vbias bias 0 2.3
xload out bias vdd vdd sg13_hv_pmos w=4u l=1u ng=1
xamp out gate 0 0 sg13_hv_nmos w=4u l=1u ng=1
xin in plate cap_cmim w=10u l=10u
xcouple plate gate cap_cmim w=10u l=10u
xhold gate 0 cap_cmim w=10u l=10u
.control
op
print v(out) v(gate)
noise v(out) vin dec 10 1k 1g
.endc
.end
