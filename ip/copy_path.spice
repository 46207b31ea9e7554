.subckt copy_path inp inn outp outn vbp vbn vbi vdd vss

* copy cell
* injection tail on vbn as in the ring, so iinj follows iss at every code
xcopy inp inn cp cn vbp vbn vbn vdd vss copy_cell

* dummy stage-2 input
* a whole ring stage with its dummy injection pair, so its input loads the copy node as stage 2 loads s1
xdummy cp cn dp dn vbp vbn vdd vss delay_cell
xinjd vbp vbp dp dn vbn vss inj_pair

* buffers, twins of the ring's tap buffers
xbuffer1 cp cn b1p b1n vbp vbn vdd vss delay_cell
xinjb1 vbp vbp b1p b1n vbn vss inj_pair
xbuffer2 b1p b1n outp outn vbp vbn vdd vss delay_cell
xinjb2 vbp vbp outp outn vbn vss inj_pair

* estimated wire load
c1 cp vss 5f
c2 cn vss 5f
c3 dp vss 3f
c4 dn vss 3f
c5 b1p vss 3f
c6 b1n vss 3f
.ends copy_path
