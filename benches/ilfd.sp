HOGARD ILFD free-running map, lock range, input load and power

.param hold=20n tau=0.7n

* supply and reference
* The source on ib_ilfd stands in for hogard_bias, which sinks 20 uA there.
Vdd vdd 0 {vdd}
Iilfd ib_ilfd 0 20u

* code pins, stepped through 0 to 15 for the map or held at one code
* Code 0 holds for 40 ns from the operating point and every later code for 20 ns. The edges take
* 200 ps, since 50 ps edges at a 20 ps step stopped the run on a time step too small.
Vmap0 map0 0 pwl(0 0 40n 0 40.2n {vdd} 60n {vdd} 60.2n 0 80n 0 80.2n {vdd} 100n {vdd} 100.2n 0 120n 0 120.2n {vdd} 140n {vdd} 140.2n 0 160n 0 160.2n {vdd} 180n {vdd} 180.2n 0 200n 0 200.2n {vdd} 220n {vdd} 220.2n 0 240n 0 240.2n {vdd} 260n {vdd} 260.2n 0 280n 0 280.2n {vdd} 300n {vdd} 300.2n 0 320n 0 320.2n {vdd})
Vmap1 map1 0 pwl(0 0 60n 0 60.2n {vdd} 100n {vdd} 100.2n 0 140n 0 140.2n {vdd} 180n {vdd} 180.2n 0 220n 0 220.2n {vdd} 260n {vdd} 260.2n 0 300n 0 300.2n {vdd})
Vmap2 map2 0 pwl(0 0 100n 0 100.2n {vdd} 180n {vdd} 180.2n 0 260n 0 260.2n {vdd})
Vmap3 map3 0 pwl(0 0 180n 0 180.2n {vdd})
Vusemap usemap 0 1
Vfix0 fix0 0 0
Vfix1 fix1 0 0
Vfix2 fix2 0 0
Vfix3 fix3 0 0
Bcode0 code0 0 V = v(usemap)*v(map0) + (1 - v(usemap))*v(fix0)
Bcode1 code1 0 V = v(usemap)*v(map1) + (1 - v(usemap))*v(fix1)
Bcode2 code2 0 V = v(usemap)*v(map2) + (1 - v(usemap))*v(fix2)
Bcode3 code3 0 V = v(usemap)*v(map3) + (1 - v(usemap))*v(fix3)

* tank stand-in through 100 Ohm
* The chirp holds its start frequency for the hold time, ramps at the fast rate for the fast time,
* then at the slow rate. Its settings are DC sources, in GHz, MHz/ns, ns and V, so that the
* control script can alter them without a reset.
Vstart start 0 3.2
Vfast fast 0 0
Vfasttime fasttime 0 0
Vslow slow 0 0
Vamplitude amplitude 0 0
Bphase theta 0 V = 2*pi*(1e9*v(start)*time
+ + 0.5e15*v(fast)*pow(min(max(time - hold, 0), 1e-9*v(fasttime)), 2)
+ + 1e6*v(fast)*v(fasttime)*max(time - hold - 1e-9*v(fasttime), 0)
+ + 0.5e15*v(slow)*pow(max(time - hold - 1e-9*v(fasttime), 0), 2))
Btank tank 0 V = v(amplitude)*sin(v(theta))
Rtank tank sense 100
Vsense sense inj 0

* divider with the divide-by-4 and its loads
Xdut vdd 0 inj code0 code1 code2 code3 ib_ilfd out hogard_ilfd
Xdiv4 vdd 0 out clk_fb fb_state0 fb_state1 hogard_div4
Cwire out 0 6f $ estimated
Cpfd clk_fb 0 32f $ PFD and logic inputs with wire, estimated
Cstate0 fb_state0 0 10f $ logic input, estimated
Cstate1 fb_state1 0 10f $ logic input, estimated

* phase of the output against input/5, two-pole filtered
Bmixi mixi 0 V = (v(out) - vdd/2)*cos(v(theta)/5)
Bmixq mixq 0 V = (v(out) - vdd/2)*sin(v(theta)/5)
Ri1 mixi i1 1k
Ci1 i1 0 {tau/1k}
Ri2 i1 phasei 1k
Ci2 phasei 0 {tau/1k}
Rq1 mixq q1 1k
Cq1 q1 0 {tau/1k}
Rq2 q1 phaseq 1k
Cq2 phaseq 0 {tau/1k}

* cosine of the phase drift since the end of the hold
Vsample sample 0 PWL(0 1 {hold} 1 {hold + 10p} 0)
Si phasei heldi sample 0 track
Sq phaseq heldq sample 0 track
Cheldi heldi 0 1p
Cheldq heldq 0 1p
.model track sw vt=0.5 vh=0.1 ron=10 roff=1e13
Bdrift drift 0 V = 1 - u(time - hold - 1n)*(1 - (v(phasei)*v(heldi) + v(phaseq)*v(heldq))
+ /(sqrt(v(phasei)^2 + v(phaseq)^2)*sqrt(v(heldi)^2 + v(heldq)^2) + 1e-9))

* input current against the tank voltage at a fixed 3.2 GHz
Bcurrsin currsin 0 V = i(Vsense)*sin(v(theta))
Bcurrcos currcos 0 V = i(Vsense)*cos(v(theta))
Bvoltsin voltsin 0 V = v(inj)*sin(v(theta))
Bvoltcos voltcos 0 V = v(inj)*cos(v(theta))

* kick the ring, whose DC point is metastable, so it starts without injection
.ic v(xdut.ring1)=0 v(xdut.ring2)=1.7 v(xdut.ring3)=0 v(xdut.ring4)=1.7 v(xdut.ring5)=0

* Tie every node to ground through 1 TOhm. At ff the extracted ILFD's map stopped on a time step
* too small at a code change without it.
.options method=trap rshunt=1e12

.control
set num_threads=1

* read the supply and check the filtered reference at the operating point
op
let supply = v(vdd)
set vsupply = "$&supply"
let offset = 1e3*(v(xdut.pquiet) - v(ib_ilfd))
echo "reference_offset_mv = $&offset"
if abs(offset) > 2
  echo "error: the ILFD's filtered reference sits $&offset mV from ib_ilfd at the operating point"
end
destroy all

* map every code in one run
* Each code is read from two windows of three output cycles in its last 14.5 ns, which must agree
* within 1 MHz.
echo "free-running map"
let half = $vsupply/2
save v(out)
tran 20p 342n 0 20p
let nearest = 0
let nearerr = 1e12
let maxstep = 0
let worst = 0
let fprev = 0
let c = 0
while c < 16
  let td = 40n + 20n*c - 14.5n
  meas tran edge1 when v(out)=$&half rise=1 td=$&td > /dev/null
  meas tran edge4 when v(out)=$&half rise=4 td=$&td > /dev/null
  meas tran edge7 when v(out)=$&half rise=7 td=$&td > /dev/null
  let early = 3/(edge4 - edge1)
  let late = 3/(edge7 - edge4)
  if abs(late - early) > worst
    let worst = abs(late - early)
  end
  if abs(5*late - 3.2e9) < nearerr
    let nearerr = abs(5*late - 3.2e9)
    let nearest = c
    let fcentre = 5*late
  end
  if c > 0
    if late < fprev
      let step = (fprev - late)/late
    else
      let step = (late - fprev)/fprev
    end
    if step > maxstep
      let maxstep = step
    end
  end
  if c = 0
    let ffree0 = late
  end
  if c = 8
    let ffree8 = late
  end
  if c = 15
    let ffree15 = late
  end
  echo "code $&c: $&late Hz"
  let fprev = late
  let c = c + 1
end
let worst_mhz = worst/1e6
echo "map_window_mhz = $&worst_mhz"
if worst_mhz > 1
  echo "error: a code of the ILFD map moved $&worst_mhz MHz between its two windows"
end
set keep = ( "$&nearest" "$&fcentre" "$&maxstep" "$&ffree0" "$&ffree8" "$&ffree15" )
destroy all
delete all
save all
alter Vusemap dc = 0
let c = $keep[1]
let bit0 = c - 2*floor(c/2)
let bit1 = floor(c/2) - 2*floor(c/4)
let bit2 = floor(c/4) - 2*floor(c/8)
let bit3 = floor(c/8)
alter Vfix0 dc = $&bit0*$vsupply
alter Vfix1 dc = $&bit1*$vsupply
alter Vfix2 dc = $&bit2*$vsupply
alter Vfix3 dc = $&bit3*$vsupply
echo "nearest code to 3.2 GHz: $keep[1]"

* find the lock edges with chirps outward from 5*f_free at 0.35 V
* Each ramp runs at 8 MHz/ns to 5 % of the centre and then at 0.5 MHz/ns until the phase drifts by
* 0.9 rad. A slip during the fast part is measured again at the slow rate from the start. A chirp finds
* the edge late, because the ring's phase turns slowly near it, by an amount that grows as the rate
* to the power 2/3. A second ramp at 0.125 MHz/ns through the edge therefore gives the edge at zero
* rate, 0.658 of the step between the two readings beyond the slower one.
set fstart = $keep[2]
foreach direction 1 -1
  let tf = 0.05*$fstart/8e15
  let attempt = 0
  let done = 0
  while done = 0
    let tstop = 20n + tf + 640n
    let rf = $direction*8e15
    let rs = $direction*0.5e15
    let startghz = $fstart/1e9
    let tfns = tf/1e-9
    set chirp = ( "$&startghz" "$&tfns" "$&tstop" )
    alter Vamplitude dc = 0.35
    alter Vstart dc = $chirp[1]
    alter Vfast dc = $direction*8
    alter Vslow dc = $direction*0.5
    alter Vfasttime dc = $chirp[2]
    stop when v(drift) < 0.62
    tran 6.25p $chirp[3] 0 6.25p
* take off the hold and the 1.4 ns delay of the phase filter
    let tramp = time[length(time) - 1] - 20n - 1.4n
    if tramp < tf
      let newshift = rf*tramp
    else
      let newshift = rf*tf + rs*(tramp - tf)
    end
    let newtf = tf
    let newdone = 1
    if tramp < tf + 3n
      if attempt < 1
        let newtf = 0
        let newdone = 0
      end
    end
    set state = ( "$&newshift" "$&newtf" "$&newdone" )
    destroy all
    delete all
    let shift = $state[1]
    let tf = $state[2]
    let done = $state[3]
    let attempt = attempt + 1
  end
  let edgefast = ($fstart + shift)/1e6
  set fastedge = "$&edgefast"

* run the slower ramp from 25 MHz short of the first reading to 10 MHz past it
  let tf = (abs(shift) - 25e6)/8e15
  if tf < 0
    let tf = 0
  end
  let rf = $direction*8e15
  let rs = $direction*0.125e15
  let tstop = 20n + tf + 280n
  let tfns = tf/1e-9
  set chirp = ( "$&tfns" "$&tstop" )
  alter Vfast dc = $direction*8
  alter Vslow dc = $direction*0.125
  alter Vfasttime dc = $chirp[1]
  stop when v(drift) < 0.62
  tran 6.25p $chirp[2] 0 6.25p
  let tend = time[length(time) - 1]
  let tramp = tend - 20n - 1.4n
  let slowshift = rf*tf + rs*(tramp - tf)
  let ran_out = 0
  if tend > tstop - 10p
    let ran_out = 1
  end
  let too_soon = 0
  if tramp < tf + 3n
    let too_soon = 1
  end
  set state = ( "$&slowshift" "$&ran_out" "$&too_soon" )
  destroy all
  delete all
  if $state[2] > 0
    echo "error: the 0.125 MHz/ns ramp held lock to 10 MHz past the 0.5 MHz/ns reading of $fastedge MHz"
  end
  if $state[3] > 0
    echo "error: the 0.125 MHz/ns ramp slipped on its fast part"
  end
  let edgefast = $fastedge
  let edgeslow = ($fstart + $state[1])/1e6
  let lead = $direction*(edgefast - edgeslow)
  if lead < -1
    echo "error: the 0.125 MHz/ns ramp read the edge at $&edgeslow MHz, beyond the 0.5 MHz/ns reading"
  end
  let edge = edgeslow - 0.658*(edgefast - edgeslow)
  echo "direction $direction: edge $&edgefast MHz at 0.5 MHz/ns, $&edgeslow MHz at 0.125 MHz/ns, $&edge MHz at zero rate"
  if $direction > 0
    set high35 = "$&edge"
  else
    set low35 = "$&edge"
  end
end

* lock at 3.2 GHz and 0.35 V for the input load and the power
alter Vstart dc = 3.2
alter Vfast dc = 0
alter Vslow dc = 0
alter Vfasttime dc = 0
alter Vamplitude dc = 0.35
tran 6.25p 40n 0 6.25p
meas tran isin integ v(currsin) from=20n to=40n > /dev/null
meas tran icos integ v(currcos) from=20n to=40n > /dev/null
meas tran vsin integ v(voltsin) from=20n to=40n > /dev/null
meas tran vcos integ v(voltcos) from=20n to=40n > /dev/null
meas tran supplycurrent avg i(Vdd) from=20n to=40n > /dev/null
let cin = (icos*vsin - isin*vcos)/(vsin^2 + vcos^2)/(2*pi*3.2e9)*1e15
let pmw = -supplycurrent*$vsupply*1e3
set cin35 = "$&cin"
set power35 = "$&pmw"
destroy all

* print the figures
let ffree0 = $keep[4]/1e6
let ffree8 = $keep[5]/1e6
let ffree15 = $keep[6]/1e6
let stepmax = 100*$keep[3]
let nearest = $keep[1]
let low35 = $low35
let high35 = $high35
let range35 = 200*(high35 - low35)/(high35 + low35)
let halfwidth = (high35 - low35)/10
let offset = (3200 - (high35 + low35)/2)/5
let polesq = halfwidth^2 - offset^2
if polesq < 0
  let polesq = 0
end
let pole = sqrt(polesq)
let cin35 = $cin35
let power = $power35
echo "f_free0_mhz = $&ffree0"
echo "f_free8_mhz = $&ffree8"
echo "f_free15_mhz = $&ffree15"
echo "code_step_pct = $&stepmax"
echo "nearest_code = $&nearest"
echo "lock_low_035_mhz = $&low35"
echo "lock_high_035_mhz = $&high35"
echo "lock_range_035_pct = $&range35"
echo "tracking_pole_mhz = $&pole"
echo "input_cap_ff = $&cin35"
echo "power_mw = $&power"
rusage time
.endc

.end
