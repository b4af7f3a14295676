.subckt sub_cell inp inn outp outn vbn vbp b0 b1 b2 b3 t0 t1 t2 t3 t4 t5 vdd vss
Xcell inp inn outp outn vbn vbp vdd vss delay_cell

* Two band banks on one output pair. With one bank the sub delay ran 15 to 20% short
* of 3T/16 on the high bands, because a ring node carries one bank and the sub node
* needs about twice the ring load on every band.
Xband_a outp outn b0 b1 b2 b3 vdd vss band_bank
Xband_b outp outn b0 b1 b2 b3 vdd vss band_bank
Xtrim outp outn t0 t1 t2 t3 t4 t5 vdd vss trim_bank

* fixed load
* 10 fF: sets 3T/16 at trim code 32 on band 3 at tt
Cfixed_p outp vss {10f*cscale}
Cfixed_n outn vss {10f*cscale}
.ends sub_cell
