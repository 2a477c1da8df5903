* RDA and RDG of the sky130A read stack in series, read current against length and width
* (the current into RBL is printed negative, as ngspice gives the source current)
* run with the kit's spinit (libs.tech/ngspice/spinit) copied beside it as .spiceinit
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.param supply=0.9 width=1.93 length=0.30
vdd vdd 0 {supply}
vrbl rbl 0 {supply}
xrda rbl vdd rdn 0 sky130_fd_pr__nfet_01v8 w={width} l={length}
xrdg rdn vdd 0 0 sky130_fd_pr__nfet_01v8 w={width} l={length}

.control
set num_threads=1
op
echo "ss_m40 w=1.93 l=0.30 read_current_a = $&i(vrbl)"
alterparam length=0.15
reset
op
echo "ss_m40 w=1.93 l=0.15 read_current_a = $&i(vrbl)"
alterparam length=0.30
alterparam width=2.30
reset
op
echo "ss_m40 w=2.30 l=0.30 read_current_a = $&i(vrbl)"
.endc
.end
