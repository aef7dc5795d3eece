* the sub-DAC's supply network with the substrate taken out, pins and the block's own p-well junction only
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

* the p-well junction, gated as in the whole network
cpwell_dnwell avss avdd {3.46p * lumped_junctions}
.ends supply_network
