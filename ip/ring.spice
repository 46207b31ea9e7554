.subckt ring inj_p inj_n tapp tapn vbp vbn vbi vdd vss

* four stages, the last pair crossed
xstage1 s4n s4p s1p s1n vbp vbn vdd vss delay_cell
xstage2 s1p s1n s2p s2n vbp vbn vdd vss delay_cell
xstage3 s2p s2n s3p s3n vbp vbn vdd vss delay_cell
xstage4 s3p s3n s4p s4n vbp vbn vdd vss delay_cell

* injection on stage 1, dummies on the others
* the dummies keep iss + iinj in every load; their inputs sit at vbp, which holds them in saturation
xinj1 inj_p inj_n s1p s1n vbn vss inj_pair
xinj2 vbp vbp s2p s2n vbn vss inj_pair
xinj3 vbp vbp s3p s3n vbn vss inj_pair
xinj4 vbp vbp s4p s4n vbn vss inj_pair

* tap buffers
xbuffer1 s1p s1n b1p b1n vbp vbn vdd vss delay_cell
xinjb1 vbp vbp b1p b1n vbn vss inj_pair
xbuffer2 b1p b1n tapp tapn vbp vbn vdd vss delay_cell
xinjb2 vbp vbp tapp tapn vbn vss inj_pair

* estimated wire load
c1 s1p vss 5f
c2 s1n vss 5f
c3 s2p vss 3f
c4 s2n vss 3f
c5 s3p vss 3f
c6 s3n vss 3f
c7 s4p vss 5f
c8 s4n vss 5f
c9 b1p vss 3f
c10 b1n vss 3f
.ends ring
