Vicsa read butterfly of one bit cell

vsupply vdd 0 {vdd}

* word line and both bitlines held at the supply
rwl vdd wl 10
rbl vdd bl 10
rblb vdd blb 10

xcell bl blb wl vdd 0 vicsa_bitcell

* Each storage node has its own drive through a resistor that the control
* block switches between 1 mOhm and 1 TOhm. One instance is swept twice, so
* both half cells keep the same mismatch draw.
vq driveq 0 0
vqb driveqb 0 0
rq driveq xcell.q 1e-3
rqb driveqb xcell.qb 1e12

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(xcell.q) v(xcell.qb)

* read the supply of this corner
op
let supply = v(vdd)
set top = "$&supply"

* sweep Q and record the right half cell
dc vq 0 $top 5m
let q = v(xcell.q)
let qb = v(xcell.qb)
wrdata butterfly_q.txt q qb

* sweep QB and record the left half cell
alter rq 1e12
alter rqb 1e-3
dc vqb 0 $top 5m
let q = v(xcell.q)
let qb = v(xcell.qb)
wrdata butterfly_qb.txt q qb
rusage totalcputime
.endc
