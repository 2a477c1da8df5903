* single devices at W = 1 um and minimum length, and the read-stack drain, {{ corner }}
.include {{ header }}
.param supply={{ supply }}

vdd vdd 0 {supply}

* on and off currents, each with |Vds| at the supply
vnon dnon 0 {supply}
xnon dnon vdd 0 0 {{ nfet }} {{ nfet_size }}
vnoff dnoff 0 {supply}
xnoff dnoff 0 0 0 {{ nfet }} {{ nfet_size }}
vpon dpon 0 0
xpon dpon 0 vdd vdd {{ pfet }} {{ pfet_size }}
vpoff dpoff 0 0
xpoff dpoff vdd vdd vdd {{ pfet }} {{ pfet_size }}

* RDA of an unselected cell: gate, source and body at ground, drain on a small signal at 0 V,
* where the junction capacitance is largest
vcd dcap 0 dc 0 ac 1
xcap dcap 0 0 0 {{ nfet }} {{ drain_size }}

.control
set num_threads=1
op
let nfet_on = -i(vnon)
let nfet_off = -i(vnoff)
let pfet_on = i(vpon)
let pfet_off = i(vpoff)
print nfet_on nfet_off pfet_on pfet_off
ac lin 1 {{ frequency }} {{ frequency }}
let drain_cap = -imag(i(vcd)) / (2 * pi * {{ frequency }})
print drain_cap
echo {{ done }}
.endc
.end
