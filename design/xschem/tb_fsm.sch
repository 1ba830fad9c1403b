v {xschem version=3.4.7 file_version=1.2 * Written by tclsh bin/valdra bench from design/sizes.tcl. Do not edit.
}
G {}
K {}
V {}
S {}
E {}
C {devices/vsource.sym} 0 0 0 0 {name=vsupply value="\{vdd\}"}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=0}
C {devices/vsource.sym} 200 0 0 0 {name=vmid value="\{vdd/2\}"}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l3 lab=mid}
C {devices/lab_pin.sym} 200 30 0 0 {name=l4 lab=0}
C {devices/vsource.sym} 400 0 0 0 {name=vclock value="pulse(0 \{vdd\} \{tclock/2 - tedge/2\} \{tedge\} \{tedge\} \{tclock/2 - tedge\} \{tclock\})"}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l5 lab=clk}
C {devices/lab_pin.sym} 400 30 0 0 {name=l6 lab=0}
C {prs_fsm.sym} 800 0 0 0 {name=xfsm}
C {devices/lab_pin.sym} 700 -80 0 0 {name=l7 lab=clk}
C {devices/lab_pin.sym} 700 -60 0 0 {name=l8 lab=outp}
C {devices/lab_pin.sym} 700 -40 0 0 {name=l9 lab=outm}
C {devices/lab_pin.sym} 900 -80 0 1 {name=l10 lab=sample}
C {devices/lab_pin.sym} 900 -60 0 1 {name=l11 lab=scmp}
C {devices/lab_pin.sym} 900 -40 0 1 {name=l12 lab=sad6,sad5,sad4,sad3,sad2,sad1,sad0}
C {devices/lab_pin.sym} 900 -20 0 1 {name=l13 lab=sac6,sac5,sac4,sac3,sac2,sac1,sac0}
C {devices/lab_pin.sym} 900 0 0 1 {name=l14 lab=rs5,rs4,rs3,rs2,rs1,rs0}
C {devices/lab_pin.sym} 900 20 0 1 {name=l15 lab=clkc}
C {devices/lab_pin.sym} 900 40 0 1 {name=l16 lab=b7,b6,b5,b4,b3,b2,b1,b0}
C {comparator.sym} 400 300 0 0 {name=xcomparator}
C {devices/lab_pin.sym} 400 220 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 400 380 0 0 {name=l18 lab=0}
C {devices/lab_pin.sym} 300 260 0 0 {name=l19 lab=mid}
C {devices/lab_pin.sym} 300 280 0 0 {name=l20 lab=mid}
C {devices/lab_pin.sym} 300 300 0 0 {name=l21 lab=clkc}
C {devices/lab_pin.sym} 500 280 0 1 {name=l22 lab=outp}
C {devices/lab_pin.sym} 500 320 0 1 {name=l23 lab=outm}
C {devices/lab_pin.sym} 300 320 0 0 {name=l24 lab=0,0,0,0,0}
C {devices/lab_pin.sym} 300 340 0 0 {name=l25 lab=0,0,0,0,0}
C {devices/code_shown.sym} 1400 0 0 0 {name=control only_toplevel=false value="* The conversion starts in the reset state S0, whose low phase is the track
* phase, and ends in the low phase of the next S0, where the code is read.
.param tclock=60n tedge=0.2n
.csparam supply=\{vdd\}
.csparam tclock=\{tclock\}
.csparam tstop=\{8.45 * tclock\}
.control
set num_threads=1
tran 20p $&tstop

let n = length(time)
let index = vector(n)
let vhalf = supply / 2
let decisions = vector(8) * 0
let mismatches = 0

* Read each step late in its low phase and late in its evaluate phase. Step
* 8 is the low phase of the next S0, where the code is read.
foreach step 0 1 2 3 4 5 6 7 8
  let k = $step
  let phase = k - 8 * (k gt 7)
  let at = vecmin(index + (time lt (k + 0.45) * tclock) * n)
  let state = 4 * (v(xfsm.probe_state2)[at] gt vhalf) + 2 * (v(xfsm.probe_state1)[at] gt vhalf) + (v(xfsm.probe_state0)[at] gt vhalf)
  foreach pin sample scmp sad6 sad5 sad4 sad3 sad2 sad1 sad0 sac6 sac5 sac4 sac3 sac2 sac1 sac0 rs5 rs4 rs3 rs2 rs1 rs0 b7 b6 b5 b4 b3 b2 b1 b0
    let level_$pin = v($pin)[at] gt vhalf
  end

  * compare the low phase with the state table and the decisions so far
  let wrong = (state ne phase) + (level_sample ne (phase eq 0)) + (level_scmp ne 1)
  foreach unit 0 1 2 3 4 5 6
    let closed = $unit lt phase
    let wrong = wrong + (level_sad$unit ne closed * decisions[$unit]) + (level_sac$unit ne closed * (1 - decisions[$unit]))
  end
  foreach pair 0 1 2 3 4 5
    let wrong = wrong + (level_rs$pair ne ($pair eq phase - 1))
  end
  echo \\"step $step: S$&state, SAMPLE $&level_sample, SCMP $&level_scmp, SAD $&level_sad6$&level_sad5$&level_sad4$&level_sad3$&level_sad2$&level_sad1$&level_sad0, SAC $&level_sac6$&level_sac5$&level_sac4$&level_sac3$&level_sac2$&level_sac1$&level_sac0, RS $&level_rs5$&level_rs4$&level_rs3$&level_rs2$&level_rs1$&level_rs0\\"
  if k gt 0
    let bit = 8 - k
    let kept = level_b$&bit
    let decided = decisions[7 - bit]
    let wrong = wrong + (kept ne decided)
    echo \\"  bit $&bit stored as $&kept, decided $&decided\\"
  end
  if wrong gt 0
    echo \\"  $&wrong controls or bits differ from the state table and the decisions\\"
  end
  let mismatches = mismatches + wrong

  * Take the decision from the comparator outputs at the end of the
  * evaluate phase. Without one the FSM must hold its state, and the
  * conversion is lost either way.
  if k lt 8
    let at = vecmax(index * (v(clkc) gt 0.95 * supply) * (time lt (k + 1.45) * tclock))
    let swing = v(outp)[at] - v(outm)[at]
    let next = vecmin(index + (time lt (k + 1.45) * tclock) * n)
    let held = 4 * (v(xfsm.probe_state2)[next] gt vhalf) + 2 * (v(xfsm.probe_state1)[next] gt vhalf) + (v(xfsm.probe_state0)[next] gt vhalf)
    if abs(swing) lt vhalf
      if held eq state
        echo \\"Error: the comparator did not decide in step $step, and the FSM held S$&state\\"
      else
        echo \\"Error: the comparator did not decide in step $step, but the FSM went on to S$&held\\"
      end
      quit 1
    end
    let decisions[$step] = swing gt 0
  end
end

* Find every crossing of CLKC and the controls. Positions 1 to 16 of the
* list are SAMPLE and the rail controls, which must not change while CLKC
* is high. RS may.
let violations = 0
let position = 0
foreach pin clkc sample scmp sad6 sad5 sad4 sad3 sad2 sad1 sad0 sac6 sac5 sac4 sac3 sac2 sac1 sac0 rs5 rs4 rs3 rs2 rs1 rs0
  let rises = vector(16) * 0 - 1
  let falls = vector(16) * 0 - 1
  let risen = 0
  let fallen = 0
  let above = v($pin) gt vhalf
  let level = above[0]
  let from = 0
  let more = 1
  while more gt 0
    let cond = (above ne level) * (index gt from)
    let after = vecmin(index + (1 - cond) * n)
    if after ge n or risen + fallen ge 16
      let more = 0
    else
      let before = after - 1
      let crossing = time[before] + (time[after] - time[before]) * (vhalf - v($pin)[before]) / (v($pin)[after] - v($pin)[before])
      let clock = v(clkc)[before] + (v(clkc)[after] - v(clkc)[before]) * (crossing - time[before]) / (time[after] - time[before])
      if level eq 0
        let rises[$&risen] = crossing
        let risen = risen + 1
      else
        let falls[$&fallen] = crossing
        let fallen = fallen + 1
      end
      if clock gt vhalf and position ge 1 and position le 16
        let violations = violations + 1
        let crossing_ns = 1e9 * crossing
        echo \\"$pin changes at $&crossing_ns ns while CLKC is high\\"
      end
      let level = 1 - level
      let from = after
    end
  end
  let rises_$pin = rises
  let falls_$pin = falls
  let position = position + 1
end

* Time from each fall of SAMPLE to the rise of CLKC that follows it, or
* minus the time since CLKC rose when it is high already
let gap_sample = 1
let count = 0
while count lt 16
  let fall = falls_sample[count]
  if fall gt 0
    let lastrise = vecmax(rises_clkc * (rises_clkc lt fall))
    let lastfall = vecmax(falls_clkc * (falls_clkc lt fall))
    let nextrise = vecmin(rises_clkc * (rises_clkc gt fall) + (rises_clkc le fall))
    let gap = 1
    if lastrise gt lastfall
      let gap = lastrise - fall
    else
      let gap = nextrise - fall
    end
    if gap lt gap_sample
      let gap_sample = gap
    end
  end
  let count = count + 1
end
if gap_sample ge 1
  echo \\"Error: SAMPLE never falls before CLKC rises\\"
  quit 1
end

* Time from the opening of each RS pair to the closing of a rail control
* of one of its units, negative when the pair is still closed. Unit C(i+1)
* is on SAD[i] and SAC[i], and RS[i] joins C(i+2) and C(i+3).
let gap_rs = 1
foreach unit 1 2 3 4 5 6
  foreach offset 1 2
    let pair = $unit - $offset
    if pair ge 0
      foreach kind sad sac
        let closes = rises_$kind$unit
        let count = 0
        while count lt 16
          let close = closes[count]
          let lastrise = vecmax(rises_rs$&pair * (rises_rs$&pair lt close))
          let lastfall = vecmax(falls_rs$&pair * (falls_rs$&pair lt close))
          let nextfall = vecmin(falls_rs$&pair * (falls_rs$&pair gt close) + tstop * (falls_rs$&pair le close))
          if close gt 0 and lastrise gt 0
            let gap = close - lastfall
            if lastrise gt lastfall
              let gap = close - nextfall
            end
            if gap lt gap_rs
              let gap_rs = gap
            end
          end
          let count = count + 1
        end
      end
    end
  end
end
if gap_rs ge 1
  echo \\"Error: no unit is connected to the rails after sharing\\"
  quit 1
end

* Time from the last rail connection opening to each rise of SAMPLE,
* negative when a connection is still closed as SAMPLE rises. SCMP keeps
* C0 on the rails through the track, so it does not count.
let gap_track = 1
let count = 0
while count lt 16
  let rise = rises_sample[count]
  if rise gt 0
    foreach pin sad6 sad5 sad4 sad3 sad2 sad1 sad0 sac6 sac5 sac4 sac3 sac2 sac1 sac0
      let lastrise = vecmax(rises_$pin * (rises_$pin lt rise))
      let lastfall = vecmax(falls_$pin * (falls_$pin lt rise))
      if lastrise gt 0
        let gap = rise - lastfall
        if lastrise gt lastfall
          let gap = lastrise - rise
        end
        if gap lt gap_track
          let gap_track = gap
        end
      end
    end
  end
  let count = count + 1
end
if gap_track ge 1
  echo \\"Error: SAMPLE never rises after a rail connection\\"
  quit 1
end

let code = 128 * level_b7 + 64 * level_b6 + 32 * level_b5 + 16 * level_b4 + 8 * level_b3 + 4 * level_b2 + 2 * level_b1 + level_b0
let gap_sample_ns = 1e9 * gap_sample
let gap_rs_ns = 1e9 * gap_rs
let gap_track_ns = 1e9 * gap_track
print code gap_sample_ns gap_rs_ns gap_track_ns violations mismatches

let failed = 0
if gap_sample_ns lt 1
  echo \\"Error: SAMPLE falls $&gap_sample_ns ns before CLKC rises, less than 1 ns\\"
  let failed = 1
end
if gap_rs_ns lt 1
  echo \\"Error: an RS pair opens $&gap_rs_ns ns before a rail control of its unit closes, less than 1 ns\\"
  let failed = 1
end
if gap_track_ns lt 1
  echo \\"Error: SAMPLE rises $&gap_track_ns ns after a rail connection opens, less than 1 ns\\"
  let failed = 1
end
if violations gt 0
  echo \\"Error: $&violations changes of SAMPLE, SCMP, SAD or SAC while CLKC is high\\"
  let failed = 1
end
if mismatches gt 0
  echo \\"Error: $&mismatches controls or bits differ from the state table and the decisions\\"
  let failed = 1
end
if failed gt 0
  quit 1
end
.endc"}
T {PRS FSM sequencing of one conversion, written by tclsh bin/valdra bench from design/sizes.tcl} 0 -200 0 0 0.6 0.6 {}
