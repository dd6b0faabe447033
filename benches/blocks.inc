* BLOCK SCHEMATICS
* Listed cells are replaced by signoff with their own views, so a configuration that lists one drawn
* cell simulates its extraction with every other block from these schematics.
.include ../spice/hs_bias.spice
.include ../spice/hs_tgate.spice
.include ../spice/hs_preamp.spice
.include ../spice/hs_dac.spice
.include ../spice/hs_latch.spice
.include ../spice/hs_srlatch.spice
