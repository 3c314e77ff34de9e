* The whole tank with the pair in it, driven across tankp and tankn. Its
* admittance holds every loss (spirals, varactor, bank switches and their
* rppd bias, buffer and divider load, the pair's own gds and gate loss) and
* the pair's cross-coupled gain. The copies below give that gain, y21 and
* y12 of the extracted pair's devices at the same bias, and the bench takes
* it out, so G_tank is the loss alone.
xdut tankp tankn iref en vtune b1 b0 vdd 0 altank_core
xspiralp tankp vdd 0 altank_spiral
xspiraln tankn vdd 0 altank_spiral
xbuffer tankp tankn outp outn iref en vdd 0 altank_buffer
xload outp outn vdd 0 altank_divider_load
itank tankn tankp dc 0 ac 1

* Bias of the pair's copies: the core's tank and tail voltages through
* buffers and a filter that passes no ac, so that the copies sit at the
* pair's operating point without loading the core. esenset, on the tail
* net of the extracted core, is in pnoise_copy.spice.
esensep sensep 0 tankp 0 1
esensen sensen 0 tankn 0 1
rfiltp sensep biasp 1meg
rfiltn sensen biasn 1meg
rfiltt senset biast 1meg
cfiltp biasp 0 1
cfiltn biasn 0 1
cfiltt biast 0 1
ecopyp copyp 0 biasp 0 1
ecopyn copyn 0 biasn 0 1
ecopyt copyt 0 biast 0 1

* copy a, gates driven: each ammeter reads the current into its terminal
vgap gate_ap copyn dc 0 ac 1
vdap copyp drain_ap dc 0
vgan gate_an copyp dc 0 ac 1
vdan copyn drain_an dc 0

* copy b, drains driven
vdbp drain_bp copyp dc 0 ac 1
vgbp copyn gate_bp dc 0
vdbn drain_bn copyn dc 0 ac 1
vgbn copyp gate_bn dc 0

* The tail's copy in pnoise_copy.spice sits on the core's tail voltage and
* the bench's own vbt, and htail reads its drain current noise in V per A.
