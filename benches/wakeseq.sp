* wakeseq release counts on the gated clock

.param T=15.625n

* use gear, the kit's MOS stalls under trapezoidal steps here
.options method=gear reltol=1e-4

* supplies
vdd vdd 0 {vdd}

* clock, rising at 5 ns plus every period
vclk clks 0 pulse(0 {vdd} 4.975n 50p 50p {T / 2 - 50p} {T})
rclk clks clk 50

* power-down, released 4 ns before the rising edge of cycle 5
vpd pds 0 pwl(0 {vdd} 79n {vdd} 79.1n 0)
rpd pds pd 1k

* hold the codes, the test bit and the selects still
rlow vss0 0 1k
rhigh vdd sel15 1k

xdrv clk pd vss0 vss0 vss0 vss0 vss0 vss0 vss0 vss0 vss0 vss0 vss0 vss0 vss0 vss0 vss0 vss0 sel15
+ vss0 vss0 vss0 vss0 vss0 vss0 vss0 vss0 vss0 vss0 vss0 vss0 vss0 vss0 vss0 clkg pdb
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 vdd 0 dacdrv
xseq clkg pd rst1 rst1b rst2 rst2b vdd 0 wakeseq

* comparator clocks, switch and mirror gates
cclkg clkg 0 225f
cpdb pdb 0 150f
crst1 rst1 0 10f
crst1b rst1b 0 10f
crst2 rst2 0 10f
crst2b rst2b 0 10f

.control
set num_threads=1
save vdd clk clkg pd rst1 rst1b rst2 rst2b vdd#branch
save xseq.ck0 xseq.ckb0 xseq.q0 xseq.q1 xseq.q2 xseq.q3 xseq.q4 xseq.mb0 xseq.mb1 xseq.mb2 xseq.mb3 xseq.mb4
tran 0.1n 470n 0 0.5n

linearize vdd vdd#branch clk clkg pd rst1 rst1b rst2 rst2b xseq.ck0 xseq.ckb0 xseq.q0 xseq.q1 xseq.q2 xseq.q3 xseq.q4 xseq.mb0 xseq.mb1 xseq.mb2 xseq.mb3 xseq.mb4

* count gated clock edges after release up to each reset edge
let half = v(vdd)[0] / 2
let last = length(time) - 1
* first fall of each reset after release, 1 s where it never falls
let rst2_at = vecmin(time + (1 - (v(rst2) lt half) * (time gt 79e-9)))
let rst1_at = vecmin(time + (1 - (v(rst1) lt half) * (time gt 79e-9)))
let high = v(clkg) gt half
let rising = (high[1,last] - high[0,last - 1]) gt 0
let t = time[1,last]
let released = t gt 79e-9
let rst2_cycles = floor(mean(rising * released * (t lt rst2_at)) * last + 0.5)
let rst1_cycles = floor(mean(rising * released * (t lt rst1_at)) * last + 0.5)
* count flips from 5 ns after the last release to just before the end of the run
let quiet = (t gt (rst1_at + 5e-9)) * (t lt 465e-9)
let leftover = 0
let seen = 0
foreach net rst1 rst1b rst2 rst2b xseq.ck0 xseq.ckb0 xseq.q0 xseq.q1 xseq.q2 xseq.q3 xseq.q4 xseq.mb0 xseq.mb1 xseq.mb2 xseq.mb3 xseq.mb4
  let level = v($net) gt half
  let flips = abs(level[1,last] - level[0,last - 1])
  let count = floor(mean(flips * quiet) * last + 0.5)
  let leftover = leftover + count
  let seen = seen + 1 + 0 * count
end
let clkg_edges_after = floor(mean(rising * quiet) * last + 0.5)
let toggles_after = leftover + 1000 * (16 - seen)
echo "rst2_cycles = $&rst2_cycles"
echo "rst1_cycles = $&rst1_cycles"
echo "clkg_edges_after = $&clkg_edges_after"
echo "toggles_after = $&toggles_after"
.endc

.end
