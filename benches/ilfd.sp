ILFD free-running map and lock range
.include spice/hogard_ilfd.spice

.param hold=20n tau=0.7n

* supply and code
* The source on ib_ilfd stands in for hogard_bias, which sinks 20 uA there.
Vdd vdd 0 {vdd}
Iilfd ib_ilfd 0 20u
V0 code0 0 0
V1 code1 0 0
V2 code2 0 0
V3 code3 0 {vdd}

* tank stand-in through 100 Ohm
* The chirp holds its start frequency for the hold time, ramps at the fast rate
* for the fast time, then at the slow rate.
* Its settings are DC sources, in GHz, MHz/ns, ns and V, so that the control
* script can alter them without a reset, which would restart the CPU count.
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

* divider and its load
Xdut vdd 0 inj code0 code1 code2 code3 ib_ilfd out hogard_ilfd
Cload out 0 10f $ div4 clock input and wire, estimated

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
.ic v(xdut.ring1)=0 v(xdut.ring2)=1.8 v(xdut.ring3)=0 v(xdut.ring4)=1.8 v(xdut.ring5)=0
.options method=trap

.control
set num_threads=1

* read the supply for the code levels
op
let supply = v(vdd)
set vsupply = "$&supply"
destroy all

* map the free-running frequency over all codes
echo "free-running map"
let nearest = 8
let nearerr = 1e12
let fnearest = 0
let maxstep = 0
let fprev = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let c = $code
  let bit0 = c - 2*floor(c/2)
  let bit1 = floor(c/2) - 2*floor(c/4)
  let bit2 = floor(c/4) - 2*floor(c/8)
  let bit3 = floor(c/8)
  alter V0 dc = $&bit0*$vsupply
  alter V1 dc = $&bit1*$vsupply
  alter V2 dc = $&bit2*$vsupply
  alter V3 dc = $&bit3*$vsupply
  tran 20p 31n
  meas tran tfirst when v(out)=0.9 rise=1 td=18n
  meas tran tlast when v(out)=0.9 rise=6 td=18n
  let freq = 5/(tlast - tfirst)
  echo "code $code: $&freq Hz"
  if c = 0
    set ffree0 = "$&freq"
  end
  if c = 8
    set ffree8 = "$&freq"
  end
  if c = 15
    set ffree15 = "$&freq"
  end
  let newstep = maxstep
  if fprev > 0
    let step = abs(freq - fprev)/freq
    if freq > fprev
      let step = abs(freq - fprev)/fprev
    end
    if step > maxstep
      let newstep = step
    end
  end
  let err = abs(5*freq - 3.2e9)
  let newnearest = nearest
  let newerr = nearerr
  let newfreq = fnearest
  if err < nearerr
    let newnearest = c
    let newerr = err
    let newfreq = freq
  end
* carry the running results past destroy
  set keep = ( "$&newnearest" "$&newerr" "$&newfreq" "$&newstep" "$&freq" )
  destroy all
  let nearest = $keep[1]
  let nearerr = $keep[2]
  let fnearest = $keep[3]
  let maxstep = $keep[4]
  let fprev = $keep[5]
end
set codenearest = "$&nearest"
set fcodenearest = "$&fnearest"
echo "nearest code to 3.2 GHz: $codenearest"

* find the lock edges with chirps outward from 5*f_free
* Each ramp runs at 8 MHz/ns to a reach and then at 1 MHz/ns until the phase
* drifts by 0.9 rad. The reach is 5 % for the first code at 0.35 V and 0.9 of
* the last 0.35 V edge after that. A slip during the fast part is measured
* again at the slow rate from the start.
* pass 1 is the nearest code, pass 2 is code 8 when that differs
foreach which 1 2
  let run = 1
  if $which = 2
    set code = 8
    let fcentre = 5*$ffree8
    if nearest = 8
      let run = 0
    end
  else
    set code = $codenearest
    let fcentre = 5*$fcodenearest
  end
  if run = 1
    let c = $code
    let bit0 = c - 2*floor(c/2)
    let bit1 = floor(c/2) - 2*floor(c/4)
    let bit2 = floor(c/4) - 2*floor(c/8)
    let bit3 = floor(c/8)
    set bits = ( "$&bit0" "$&bit1" "$&bit2" "$&bit3" )
    set fstart = "$&fcentre"
    if $which = 1
      let reach = 0.05*fcentre
      set reachup = "$&reach"
      set reachdown = "$&reach"
    else
      let reach = 0.9*$reachup
      set reachup = "$&reach"
      let reach = 0.9*$reachdown
      set reachdown = "$&reach"
    end
    foreach amplitude 0.35 0.6
      foreach direction 1 -1
        if $direction > 0
          let tf = $reachup/8e15
        else
          let tf = $reachdown/8e15
        end
        let attempt = 0
        let done = 0
        let shift = 0
        while done = 0
          let tstop = 20n + tf + 320n
          let rf = $direction*8e15
          let rs = $direction*1e15
          let startghz = $fstart/1e9
          let tfns = tf/1e-9
          set chirp = ( "$&startghz" "$&tfns" "$&tstop" )
          alter V0 dc = $bits[1]*$vsupply
          alter V1 dc = $bits[2]*$vsupply
          alter V2 dc = $bits[3]*$vsupply
          alter V3 dc = $bits[4]*$vsupply
          alter Vamplitude dc = $amplitude
          alter Vstart dc = $chirp[1]
          alter Vfast dc = $direction*8
          alter Vslow dc = $direction
          alter Vfasttime dc = $chirp[2]
* run one ramp until the drift detector stops it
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
          set keep = ( "$&newshift" "$&newtf" "$&newdone" )
          destroy all
          delete all
          let shift = $keep[1]
          let tf = $keep[2]
          let done = $keep[3]
          let attempt = attempt + 1
        end
        let edge = ($fstart + shift)/1e6
        echo "code $code, $amplitude V, direction $direction: edge $&edge MHz"
        let reach = 0.9*abs(shift)
        if $direction > 0
          if $amplitude = 0.35
            set high35 = "$&edge"
            set reachup = "$&reach"
          else
            set high60 = "$&edge"
          end
        else
          if $amplitude = 0.35
            set low35 = "$&edge"
            set reachdown = "$&reach"
          else
            set low60 = "$&edge"
          end
        end
      end
    end
    if $which = 1
      set nearedges = ( "$low35" "$high35" "$low60" "$high60" )
    end
    set edges8 = ( "$low35" "$high35" "$low60" "$high60" )
  end
end

* lock at 3.2 GHz with the nearest code and 0.35 V for input load and power
let c = $codenearest
let bit0 = c - 2*floor(c/2)
let bit1 = floor(c/2) - 2*floor(c/4)
let bit2 = floor(c/4) - 2*floor(c/8)
let bit3 = floor(c/8)
set bits = ( "$&bit0" "$&bit1" "$&bit2" "$&bit3" )
alter V0 dc = $bits[1]*$vsupply
alter V1 dc = $bits[2]*$vsupply
alter V2 dc = $bits[3]*$vsupply
alter V3 dc = $bits[4]*$vsupply
alter Vstart dc = 3.2
alter Vfast dc = 0
alter Vslow dc = 0
alter Vfasttime dc = 0
alter Vamplitude dc = 0.35
tran 6.25p 40n 0 6.25p
meas tran isin integ v(currsin) from=20n to=40n
meas tran icos integ v(currcos) from=20n to=40n
meas tran vsin integ v(voltsin) from=20n to=40n
meas tran vcos integ v(voltcos) from=20n to=40n
meas tran supplycurrent avg i(Vdd) from=20n to=40n
let cin = (icos*vsin - isin*vcos)/(vsin^2 + vcos^2)/(2*pi*3.2e9)*1e15
let pmw = -supplycurrent*$vsupply*1e3
set cin35 = "$&cin"
set power35 = "$&pmw"
destroy all

* print the figures
let ffree0 = $ffree0/1e6
let ffree8 = $ffree8/1e6
let ffree15 = $ffree15/1e6
let stepmax = maxstep*100
let low35 = $nearedges[1]
let high35 = $nearedges[2]
let low60 = $nearedges[3]
let high60 = $nearedges[4]
let low35c8 = $edges8[1]
let high35c8 = $edges8[2]
let low60c8 = $edges8[3]
let high60c8 = $edges8[4]
let range35 = 200*(high35 - low35)/(high35 + low35)
let range60 = 200*(high60 - low60)/(high60 + low60)
let range35c8 = 200*(high35c8 - low35c8)/(high35c8 + low35c8)
let range60c8 = 200*(high60c8 - low60c8)/(high60c8 + low60c8)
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
echo "lock_low_060_mhz = $&low60"
echo "lock_high_060_mhz = $&high60"
echo "lock_range_060_pct = $&range60"
echo "lock8_low_035_mhz = $&low35c8"
echo "lock8_high_035_mhz = $&high35c8"
echo "lock8_range_035_pct = $&range35c8"
echo "lock8_low_060_mhz = $&low60c8"
echo "lock8_high_060_mhz = $&high60c8"
echo "lock8_range_060_pct = $&range60c8"
echo "tracking_pole_mhz = $&pole"
echo "input_cap_ff = $&cin35"
echo "power_mw = $&power"
rusage time
.endc

.end
