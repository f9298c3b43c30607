Switch pair current split

* supply
vdda vdda 0 {vdd}

* I_D from a cascoded source's output resistance, the pair under test, drain currents read through zero-volt sources
isource vdda dsrc 50u
rsource vdda dsrc 20meg
xsw pq pqb dsrc d1p d1n vdda 0 rs_dacsw
vmeterp d1p s1p 0
vmetern d1n s1n 0

* summing nodes at their level, about VCM - 0.2 V
vs1p s1p 0 {vdd/2-0.2}
vs1n s1n 0 {vdd/2-0.2}

* switch gates from the latch's rails through its driver resistance
.param steer = 0
vpq pqsrc 0 {steer*vdd}
vpqb pqbsrc 0 {(1-steer)*vdd}
rpq pqsrc pq 2k
rpqb pqbsrc pqb 2k

.control
set num_threads=1

* steer into s1p, then into s1n
op
let share = 100*i(vmeterp)/(i(vmeterp) + i(vmetern))
let ion = i(vmeterp)
set share_a = "$&share"
set ion_a = "$&ion"
alterparam steer = 1
reset
op
let share_b = 100*i(vmetern)/(i(vmeterp) + i(vmetern))
let share_a = $share_a
let ion_a = $ion_a
let ion_b = i(vmetern)
print share_a share_b

* report the worse state, and how far the two on currents differ
let share_min_pct = (share_a + share_b - abs(share_a - share_b))/2
let on_diff_pct = 200*abs(ion_a - ion_b)/(ion_a + ion_b)
print share_min_pct on_diff_pct
.endc
.end
