* the supply network with the deep n-well junction at half its value, a case for the junction test
* supply and ground are the board's, avdd, avss, dvdd and dvss the block's pins
.subckt supply_network supply ground avdd avss dvdd dvss substrate_scale=1 decoder_path_scale=1
+ lumped_junctions=0

* bond wire, package and rail of each pin
rpin_avdd supply avdd_wire 2.5
lpin_avdd avdd_wire avdd 2n
rpin_dvdd supply dvdd_wire 2.5
lpin_dvdd dvdd_wire dvdd 2n
rpin_avss ground avss_wire 2.5
lpin_avss avss_wire avss 2n
rpin_dvss ground dvss_wire 2.5
lpin_dvss dvss_wire dvss 2n

* substrate, decoder taps to the enclosure
rtap_decoder dvss substrate_decoder {310 * substrate_scale * decoder_path_scale}
rgap_decoder substrate_decoder substrate_ring {250 * substrate_scale * decoder_path_scale}
rgap_enclosure substrate_ring substrate_edge {5 * substrate_scale * decoder_path_scale}
rspread_enclosure substrate_edge substrate_under {220 * substrate_scale * decoder_path_scale}

* the ring's own tap and the rest of the die
rtap_ring substrate_ring dvss {9 * substrate_scale}
rtap_die substrate_ring ground {170 * substrate_scale}

* Junctions at 1.2 V of reverse bias, as linear capacitors: with the kit's junction diodes in their
* place, trapezoidal integration diverged on the pin inductors at the tt corners.
* Magic's extraction of the block holds all three, with the substrate side on dvss, so they are
* left out unless lumped_junctions is 1, which a run on the schematic must set.
cdnwell_substrate substrate_under avdd {0.45p * lumped_junctions}
cpwell_dnwell avss avdd {3.46p * lumped_junctions}
cnwell_decoder substrate_decoder dvdd {0.10p * lumped_junctions}
.ends supply_network
