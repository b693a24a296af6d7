* Estimated wire loads of the schematic top, replaced by extraction once the blocks are drawn.

* CELL OUTPUT PAIR
* 40 um of minimum metal2 per side between a cell, its band capacitor and its four buffers
.subckt wire_pair p n vss
Cp p vss 3f
Cn n vss 3f
.ends wire_pair

* TAP OUTPUT
* route from the tap buffer to the lane receivers' edge, about 60 um
.subckt wire_tap a vss
Ca a vss 6f
.ends wire_tap

* MONITOR OUTPUT
.subckt wire_mon a vss
Ca a vss 4f
.ends wire_mon

* LOGIC CLOCK
* spans the eight samplers, the comparator, the clamp flops and the divider
.subckt wire_clk a vss
Ca a vss 15f
.ends wire_clk

* BIAS RAILS
* vbn and vbp run the length of the line, about 150 um each
.subckt wire_bias vbn vbp vss
Cn vbn vss 20f
Cp vbp vss 20f
.ends wire_bias
