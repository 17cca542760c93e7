kutsel puf6t read static noise margin: butterfly, Seevinck's 45-degree rotation
* Read condition: WL high, BL and BLB held at VDD, one instance of puf6t.
* signoff supplies the models, .temp, the seed, vdd and the cell; to run it by
* hand, put a .lib line for the kit, the cell's subcircuit and .param vdd first
* (tests/test_snm.py does so).
*
* One instance, four DC sweeps. Each forcing is a stiff VCCS (1 kS) that pulls
* its node onto a target; all are off (gain 0) except the one of the sweep,
* switched with `alter`, so nothing is re-parsed and a mismatch sample keeps
* its draw across the four sweeps.
*   plain 1:   Q  := vdd*s            -> QB read       (file snm_q_forced.dat)
*   plain 2:   QB := vdd*s            -> Q  read       (file snm_qb_forced.dat)
*   rotated 1: Q  := QB + vdd*w       (Q forced, curve 1 on the line u)
*   rotated 2: QB := Q  - vdd*w       (QB forced, curve 2 on the line u)
* with x = V(Q), y = V(QB), u = (x - y)/sqrt(2) = vdd*w/sqrt(2), w in [-1, 1],
* v = (x + y)/sqrt(2). For each u a rotated sweep has exactly one solution
* (x - f(x) is monotonic for a falling transfer curve), so no branch jumps.
* d(u) = v1 - v2 runs -, +, -, + along u: tails beyond the two stable points,
* the Q=0 lobe (d > 0) and the Q=1 lobe (d < 0), split at the metastable
* point, where d falls through zero. Side of a lobe's largest square:
* max |d| / sqrt(2).
* Prints snm_lobe1_mv (Q=0 lobe), snm_lobe2_mv (Q=1 lobe), read_snm_mv (the
* smaller), and writes the plain curves, columns "v-sweep vq vqb", for
* benches/snm_square.py.

Xdut bl blb wl vdda 0 q qb puf6t
Vdd vdda 0 {vdd}
Vbl bl 0 {vdd}
Vblb blb 0 {vdd}
Vwl wl 0 {vdd}

* sweep sources, normalised: s in [0, 1], w in [-1, 1]
Vs s 0 0
Vw w 0 0
Etx tx 0 s 0 {vdd}
Et1 t1 qb w 0 {vdd}
Et2 t2 q w 0 {-vdd}

* forcing: current gain*(V(target) - V(node)) into the node
Gfq 0 q tx q 0
Gfqb 0 qb tx qb 0
Grq 0 q t1 q 0
Grqb 0 qb t2 qb 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* plain curve 1: Q forced from 0 to VDD, QB read
alter gfq gain=1e3
dc vs 0 1 0.001
let vq = v(q)
let vqb = v(qb)
wrdata snm_q_forced.dat vq vqb
alter gfq gain=0

* plain curve 2: QB forced from 0 to VDD, Q read
alter gfqb gain=1e3
dc vs 0 1 0.001
let vq = v(q)
let vqb = v(qb)
wrdata snm_qb_forced.dat vq vqb
alter gfqb gain=0

* rotated curve 1: Q forced, on the line x - y = vdd*w
alter grq gain=1e3
dc vw -1 1 0.001
let v1 = (v(q) + v(qb))/sqrt(2)
set prot1 = $curplot
alter grq gain=0

* rotated curve 2: QB forced, on the same line
alter grqb gain=1e3
dc vw -1 1 0.001
let v2 = (v(q) + v(qb))/sqrt(2)
alter grqb gain=0

let d = {$prot1}.v1 - v2
let n = length(d)

* metastable point: where d falls through zero (loop gain above one there).
* Keep the middle one of those; with none, the middle of all crossings.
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

let snm_lobe1_mv = 1000*vecmax(d[0,m-1])/sqrt(2)
let snm_lobe2_mv = -1000*vecmin(d[m,n-1])/sqrt(2)
let read_snm_mv = min(snm_lobe1_mv, snm_lobe2_mv)
print snm_lobe1_mv
print snm_lobe2_mv
print read_snm_mv
.endc
.end
