* altank: core, bias, buffer and the two spirals of the centre-tapped tank

.subckt altank vdd vss en iref vtune b1 b0 outp outn
xblocks tankp tankn vdd vss en iref vtune b1 b0 outp outn altank_blocks
xspiralp tankp vdd vss altank_spiral
xspiraln tankn vdd vss altank_spiral
.ends altank

* the same circuit on the low-Q spiral, for start-up margin
.subckt altank_q53 vdd vss en iref vtune b1 b0 outp outn
xblocks tankp tankn vdd vss en iref vtune b1 b0 outp outn altank_blocks
xspiralp tankp vdd vss altank_spiral_q53
xspiraln tankn vdd vss altank_spiral_q53
.ends altank_q53

.subckt altank_blocks tankp tankn vdd vss en iref vtune b1 b0 outp outn
xcore tankp tankn vbt en vtune b1 b0 vdd vss altank_core
xbias en iref vbt vdd vss altank_bias
xbuffer tankp tankn outp outn vbt en vdd vss altank_buffer
xwires tankp tankn vbt outp outn vss altank_wires
.ends altank_blocks

* estimated wiring between the blocks and out to the spirals
.subckt altank_wires tankp tankn vbt outp outn vss
* tank to the spiral ports and the buffer gates, wide top metal
cwp tankp vss 15f
cwn tankn vss 15f
* shared bias line to the pair and buffer tails
cwb vbt vss 20f
cwop outp vss 10f
cwon outn vss 10f
.ends altank_wires

