* dacdrv test-signal multiplexer on the DAC1 units

.param T=15.625n t5={5n + 5 * T}

* use gear, the kit's MOS stalls under trapezoidal steps here
.options method=gear reltol=1e-4

* supplies, and references through the 10 ohm source of the datasheet
vdd vdd 0 {vdd}
vrps vrps 0 0.85
rrp vrps vrp 10
vrns vrns 0 0.35
rrn vrns vrn 10
vcm vcm 0 0.6

* clock, rising at 5 ns plus every period
vclk clks 0 pulse(0 {vdd} 4.975n 50p 50p {T / 2 - 50p} {T})
rclk clks clk 50

* power-down, released in the high phase of the first cycle
vpd pds 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
rpd pds pd 1k

* toggle every input in cycles 2 to 4 for the delay figures
vlead lead 0 pwl(0 0 37.25n 0 37.3n {vdd} 52.875n {vdd} 52.925n 0 68.5n 0 68.55n {vdd} 84.125n {vdd} 84.175n 0)
vleadt leadt 0 pwl(0 0 39.25n 0 39.3n {vdd} 54.875n {vdd} 54.925n 0 70.5n 0 70.55n {vdd} 86.125n {vdd} 86.175n 0)

* code bits from cycle 5, each with its own period and phase, 1 ns after the rising edge
* Each source is stacked on the lead source, which stays low from cycle 5 on.
.subckt bit out lead w=1 p=3 ph=0
vbit a lead pulse(0 {vdd} {t5 + 1n + ph * T} 50p 50p {w * T - 50p} {p * T})
rbit a out 1k
.ends
xc0 c0 lead bit w=1 p=3 ph=0
xc1 c1 lead bit w=2 p=5 ph=3
xc2 c2 lead bit w=3 p=7 ph=6
xc3 c3 lead bit w=1 p=2 ph=1
xc4 c4 lead bit w=2 p=4 ph=0
xc5 c5 lead bit w=3 p=6 ph=3
xc6 c6 lead bit w=1 p=5 ph=3
xc7 c7 lead bit w=2 p=3 ph=0
xc8 c8 lead bit w=3 p=5 ph=4
xc9 c9 lead bit w=1 p=4 ph=3
xc10 c10 lead bit w=2 p=6 ph=0
xc11 c11 lead bit w=3 p=4 ph=1
xc12 c12 lead bit w=1 p=3 ph=0
xc13 c13 lead bit w=2 p=5 ph=4
xc14 c14 lead bit w=3 p=7 ph=0

* test bit toggles every cycle, 3 ns after the rising edge
vtst tsts leadt pulse(0 {vdd} {t5 + 3n} 50p 50p {T - 50p} {2 * T})
rtst tsts tst 1k

* select the test unit first, then units 0 to 14, four cycles each, changing just before a falling edge
vsel15 sel15s 0 pulse({vdd} 0 {t5 + 7.2n + 4 * T} 50p 50p 10u 20u)
rsel15 sel15s sel15 1k
.subckt onehot out slot=0
vsel a 0 pulse(0 {vdd} {t5 + 7.2n + 4 * T * slot} 50p 50p {4 * T - 50p} 10u)
rsel a out 1k
.ends
xs0 sel0 onehot slot=1
xs1 sel1 onehot slot=2
xs2 sel2 onehot slot=3
xs3 sel3 onehot slot=4
xs4 sel4 onehot slot=5
xs5 sel5 onehot slot=6
xs6 sel6 onehot slot=7
xs7 sel7 onehot slot=8
xs8 sel8 onehot slot=9
xs9 sel9 onehot slot=10
xs10 sel10 onehot slot=11
xs11 sel11 onehot slot=12
xs12 sel12 onehot slot=13
xs13 sel13 onehot slot=14
xs14 sel14 onehot slot=15

xdrv clk pd tst sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 clkg pdb
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 vdd 0 dacdrv

* comparator clocks, switch and mirror gates, DAC2 and ELD unit inputs
cclkg clkg 0 225f
cpdb pdb 0 150f
ce0 e0 0 16f
ce1 e1 0 16f
ce2 e2 0 16f
ce3 e3 0 16f
ce4 e4 0 16f
ce5 e5 0 16f
ce6 e6 0 16f
ce7 e7 0 16f
ce8 e8 0 16f
ce9 e9 0 16f
ce10 e10 0 16f
ce11 e11 0 16f
ce12 e12 0 16f
ce13 e13 0 16f
ce14 e14 0 16f

* DAC1 units into the virtual ground, each side through its own ammeter
xu0 d0 vrp vrn outp0 outn0 vdd 0 dac1unit
vmp0 outp0 vcm 0
vmn0 outn0 vcm 0
xu1 d1 vrp vrn outp1 outn1 vdd 0 dac1unit
vmp1 outp1 vcm 0
vmn1 outn1 vcm 0
xu2 d2 vrp vrn outp2 outn2 vdd 0 dac1unit
vmp2 outp2 vcm 0
vmn2 outn2 vcm 0
xu3 d3 vrp vrn outp3 outn3 vdd 0 dac1unit
vmp3 outp3 vcm 0
vmn3 outn3 vcm 0
xu4 d4 vrp vrn outp4 outn4 vdd 0 dac1unit
vmp4 outp4 vcm 0
vmn4 outn4 vcm 0
xu5 d5 vrp vrn outp5 outn5 vdd 0 dac1unit
vmp5 outp5 vcm 0
vmn5 outn5 vcm 0
xu6 d6 vrp vrn outp6 outn6 vdd 0 dac1unit
vmp6 outp6 vcm 0
vmn6 outn6 vcm 0
xu7 d7 vrp vrn outp7 outn7 vdd 0 dac1unit
vmp7 outp7 vcm 0
vmn7 outn7 vcm 0
xu8 d8 vrp vrn outp8 outn8 vdd 0 dac1unit
vmp8 outp8 vcm 0
vmn8 outn8 vcm 0
xu9 d9 vrp vrn outp9 outn9 vdd 0 dac1unit
vmp9 outp9 vcm 0
vmn9 outn9 vcm 0
xu10 d10 vrp vrn outp10 outn10 vdd 0 dac1unit
vmp10 outp10 vcm 0
vmn10 outn10 vcm 0
xu11 d11 vrp vrn outp11 outn11 vdd 0 dac1unit
vmp11 outp11 vcm 0
vmn11 outn11 vcm 0
xu12 d12 vrp vrn outp12 outn12 vdd 0 dac1unit
vmp12 outp12 vcm 0
vmn12 outn12 vcm 0
xu13 d13 vrp vrn outp13 outn13 vdd 0 dac1unit
vmp13 outp13 vcm 0
vmn13 outn13 vcm 0
xu14 d14 vrp vrn outp14 outn14 vdd 0 dac1unit
vmp14 outp14 vcm 0
vmn14 outn14 vcm 0
xu15 d15 vrp vrn outp15 outn15 vdd 0 dac1unit
vmp15 outp15 vcm 0
vmn15 outn15 vcm 0

.control
set num_threads=1
set units = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
set codes = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 )
save clk clkg vdd tst sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
save c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14
save d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
save e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14
foreach u $units
  save i(vmp$u) i(vmn$u)
end
tran 0.1n 1095n 0 0.5n

* measure the delays in cycles 2 (rising) and 3 (falling), and the comparator clock in cycle 2
let half = v(vdd)[0] / 2
let worst_d = 0
let worst_e = 0
foreach u $units
  let rise = 1
  let fall = 1
  meas tran rise trig v(clk) val=$&half fall=3 targ v(d$u) val=$&half rise=1
  meas tran fall trig v(clk) val=$&half fall=4 targ v(d$u) val=$&half fall=1
  let worst_d = (worst_d + rise + abs(worst_d - rise)) / 2
  let worst_d = (worst_d + fall + abs(worst_d - fall)) / 2
end
foreach u $codes
  let rise = 1
  let fall = 1
  meas tran rise trig v(clk) val=$&half fall=3 targ v(e$u) val=$&half rise=1
  meas tran fall trig v(clk) val=$&half fall=4 targ v(e$u) val=$&half fall=1
  let worst_e = (worst_e + rise + abs(worst_e - rise)) / 2
  let worst_e = (worst_e + fall + abs(worst_e - fall)) / 2
end

let rise = 1
meas tran rise trig v(clk) val=$&half rise=3 targ v(clkg) val=$&half rise=2
set clkg_rise = "$&rise"
set worst_d = "$&worst_d"
set worst_e = "$&worst_e"

* sample inputs at each falling edge, unit currents 6 ns and 14.5 ns later
* count 64 cycles of 16 units at two instants, so a loop cut short reads as wrong
linearize clk vdd tst sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 vmp0#branch vmn0#branch vmp1#branch vmn1#branch vmp2#branch vmn2#branch vmp3#branch vmn3#branch vmp4#branch vmn4#branch vmp5#branch vmn5#branch vmp6#branch vmn6#branch vmp7#branch vmn7#branch vmp8#branch vmn8#branch vmp9#branch vmn9#branch vmp10#branch vmn10#branch vmp11#branch vmn11#branch vmp12#branch vmn12#branch vmp13#branch vmn13#branch vmp14#branch vmn14#branch vmp15#branch vmn15#branch
let step = time[1] - time[0]
let hi = 0.7 * v(vdd)[0]
let lo = 0.3 * v(vdd)[0]
let sel = vector(16)
let code = vector(15)
let want = vector(16)
let right = 0
let checks = 0
let samples = 0
let clean = 0
let cycle = 5
while cycle lt 69
  let at = floor((5e-9 + cycle * 15.625e-9 + 7.8125e-9) / step + 0.5)
  let test = tst[at] gt hi
  let clean = clean + ((tst[at] gt hi) + (tst[at] lt lo))
  let samples = samples + 1
  foreach u $units
    let sel[$u] = v(sel$u)[at] gt hi
    let clean = clean + ((v(sel$u)[at] gt hi) + (v(sel$u)[at] lt lo))
    let samples = samples + 1
  end
  let moved = 0
  foreach u $codes
    let code[$u] = v(c$u)[at] gt hi
    let clean = clean + ((v(c$u)[at] gt hi) + (v(c$u)[at] lt lo))
    let samples = samples + 1
    let want[$u] = sel[$u] * test + (1 - sel[$u]) * code[$u]
    let moved = moved + sel[$u] * code[$u]
  end
  let want[15] = sel[15] * test + (1 - sel[15]) * (moved gt 0)
  foreach late 60 145
    let probe = at + floor($late * 1e-10 / step + 0.5)
    foreach u $units
      let net = i(vmp$u)[probe] - i(vmn$u)[probe]
      let bit = net gt 0
      let clear = abs(net) gt 2e-6
      let right = right + (1 - abs(bit - want[$u])) * clear
      let checks = checks + 1
    end
  end
  let cycle = cycle + 1
end

let garbled = samples - clean
let wrong_units = 2048 - right + garbled
let delay_d_ns = $worst_d * 1e9
let delay_e_ns = $worst_e * 1e9
let clkg_delay_ns = $clkg_rise * 1e9
let delay_ns = (delay_d_ns + delay_e_ns + abs(delay_d_ns - delay_e_ns)) / 2
echo "checks = $&checks"
echo "garbled_inputs = $&garbled"
echo "wrong_units = $&wrong_units"
echo "delay_d_ns = $&delay_d_ns"
echo "delay_e_ns = $&delay_e_ns"
echo "delay_ns = $&delay_ns"
echo "clkg_delay_ns = $&clkg_delay_ns"
.endc

.end
