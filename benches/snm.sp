kutsel puf6t read static noise margin

* Signoff adds the models, .temp, the seed, .param vdd and the cell. Put the
* same lines ahead of the instance to run the deck by hand.

* bias the cell for a read
Xdut bl blb wl vdda 0 q qb puf6t
Vdd vdda 0 {vdd}
Vbl bl 0 {vdd}
Vblb blb 0 {vdd}
Vwl wl 0 {vdd}

* set the normalised sweeps, s in [0, 1] and w in [-1, 1]
Vs s 0 0
Vw w 0 0
Etx tx 0 s 0 {vdd}
Et1 t1 qb w 0 {vdd}
Et2 t2 q w 0 {-vdd}

* Every forcing is a 1 kS VCCS that pulls its node onto a target. All are
* off until alter switches one on, so the deck is not re-parsed and a
* mismatch sample keeps its draw across the four sweeps.
Gfq 0 q tx q 0
Gfqb 0 qb tx qb 0
Grq 0 q t1 q 0
Grqb 0 qb t2 qb 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* force Q, export curve A
alter gfq gain=1e3
dc vs 0 1 0.001
let vq = v(q)
let vqb = v(qb)
wrdata snm_q_forced.dat vq vqb
alter gfq gain=0

* force QB, export curve B
alter gfqb gain=1e3
dc vs 0 1 0.001
let vq = v(q)
let vqb = v(qb)
wrdata snm_qb_forced.dat vq vqb
alter gfqb gain=0

* The rotated sweeps hold x - y = vdd*w with x = V(Q) and y = V(QB). A falling
* transfer curve crosses each such line once, which avoids branch jumps.
* force Q along the rotated axis
alter grq gain=1e3
dc vw -1 1 0.001
let v1 = (v(q) + v(qb))/sqrt(2)
set prot1 = $curplot
alter grq gain=0

* force QB along the rotated axis
alter grqb gain=1e3
dc vw -1 1 0.001
let v2 = (v(q) + v(qb))/sqrt(2)
alter grqb gain=0

let d = {$prot1}.v1 - v2
let n = length(d)

* find the metastable point
* The lobes split where d falls through zero, because the loop gain exceeds
* one there. The middle falling crossing is taken, or the middle of all
* crossings when none falls.
let fall = vector(64)
let cross = vector(64)
let nf = 0
let nx = 0
let i = 1
while i < n
  let a = d[i-1] gt 0
  let b = d[i] gt 0
  if a ne b
    if nx < 64
      let cross[nx] = i
    end
    let nx = nx + 1
    if a
      if nf < 64
        let fall[nf] = i
      end
      let nf = nf + 1
    end
  end
  let i = i + 1
end
if nf > 0
  let k = floor((min(nf, 64) - 1)/2)
  let m = fall[k]
else
  if nx > 0
    let k = floor((min(nx, 64) - 1)/2)
    let m = cross[k]
  else
    let m = floor(n/2)
  end
end

* size the squares, lobe 1 at Q=0 and lobe 2 at Q=1
* The largest square of a lobe has side max |d| / sqrt(2).
let snm_lobe1_mv = 1000*vecmax(d[0,m-1])/sqrt(2)
let snm_lobe2_mv = -1000*vecmin(d[m,n-1])/sqrt(2)
let read_snm_mv = min(snm_lobe1_mv, snm_lobe2_mv)
print snm_lobe1_mv
print snm_lobe2_mv
print read_snm_mv
.endc
.end
