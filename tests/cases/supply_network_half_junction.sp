* the supply network with the deep n-well junction at half its value, a case for the junction test
* supply and ground are the board's, avdd, avss, dvdd and dvss the block's pins
.subckt supply_network supply ground avdd avss dvdd dvss substrate_scale=1

* bond wire, package and rail of each pin
rpin_avdd supply avdd_wire 2.5
lpin_avdd avdd_wire avdd 2n
rpin_dvdd supply dvdd_wire 2.5
lpin_dvdd dvdd_wire dvdd 2n
rpin_avss ground avss_wire 2.5
lpin_avss avss_wire avss 2n
rpin_dvss ground dvss_wire 2.5
lpin_dvss dvss_wire dvss 2n

* substrate, decoder taps to the enclosure and on to the rest of the die
rtap_decoder dvss substrate_decoder {310 * substrate_scale}
rgap_decoder substrate_decoder substrate_ring {250 * substrate_scale}
rtap_ring substrate_ring dvss {9 * substrate_scale}
rgap_enclosure substrate_ring substrate_edge {5 * substrate_scale}
rspread_enclosure substrate_edge substrate_under {220 * substrate_scale}
rtap_die substrate_ring ground {170 * substrate_scale}

* Junctions at 1.2 V of reverse bias, as linear capacitors: with the kit's junction diodes in their
* place, trapezoidal integration diverged on the pin inductors at the tt corners
cdnwell_substrate substrate_under avdd 0.45p
cpwell_dnwell avss avdd 3.46p
cnwell_decoder substrate_decoder dvdd 0.10p
.ends supply_network
