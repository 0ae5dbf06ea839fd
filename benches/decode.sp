nerve-biquad decode alone over every input code, loaded as in the macro
.include $ROOT/cells/nb_decode.spice
.param step=1.25u
.csparam step={step}
.options interp

* The nine inputs are the bits of a counter that advances every step, CODE0 fastest and TRIM3 slowest,
* so the 512 steps hold every combination of CODE0..3, PD and TRIM0..3. Every input and so every output
* takes both states, each true line and its complement at opposite rails, and CODE0 changes at every step.
* Each input starts to move at the start of its step and takes 10 ns.
Vdd vdd 0 {vdd}
Vinput0 input0 0 pulse(0 {vdd} {1*step} 10n 10n {1*step-10n} {2*step})
Vinput1 input1 0 pulse(0 {vdd} {2*step} 10n 10n {2*step-10n} {4*step})
Vinput2 input2 0 pulse(0 {vdd} {4*step} 10n 10n {4*step-10n} {8*step})
Vinput3 input3 0 pulse(0 {vdd} {8*step} 10n 10n {8*step-10n} {16*step})
Vinput4 input4 0 pulse(0 {vdd} {16*step} 10n 10n {16*step-10n} {32*step})
Vinput5 input5 0 pulse(0 {vdd} {32*step} 10n 10n {32*step-10n} {64*step})
Vinput6 input6 0 pulse(0 {vdd} {64*step} 10n 10n {64*step-10n} {128*step})
Vinput7 input7 0 pulse(0 {vdd} {128*step} 10n 10n {128*step-10n} {256*step})
Vinput8 input8 0 pulse(0 {vdd} {256*step} 10n 10n {256*step-10n} {512*step})

* Input bit n drives true line n and complement line n: CODE0..3 are bits 0 to 3, PD bit 4, TRIM0..3 bits 5 to 8.
XDUT vdd 0 input0 input1 input2 input3 input4 input5 input6 input7 input8
+ true0 true1 true2 true3 complement0 complement1 complement2 complement3 true4 complement4
+ true5 true6 true7 true8 complement5 complement6 complement7 complement8 nb_decode

* gates on the code lines
* EN and ENB of bit b each reach one steering switch in 2^b units of Gm2 and as many of Gm3 (nb_gm_tuned, nb_unit).
* Drain and source sit at VSS, which holds the whole channel charge on the line.
.subckt switches_2 gate vss
XGM2 vss gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGM3 vss gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
.subckt switches_4 gate vss
X1 gate vss switches_2
X2 gate vss switches_2
.ends
.subckt switches_8 gate vss
X1 gate vss switches_4
X2 gate vss switches_4
.ends
.subckt switches_16 gate vss
X1 gate vss switches_8
X2 gate vss switches_8
.ends
XEN0 true0 0 switches_2
XEN1 true1 0 switches_4
XEN2 true2 0 switches_8
XEN3 true3 0 switches_16
XENB0 complement0 0 switches_2
XENB1 complement1 0 switches_4
XENB2 complement2 0 switches_8
XENB3 complement3 0 switches_16

* gates on SLEEP and SLEEPB
* nb_core's input clamp between IIN and VCM, and in nb_bias the eight pull-up devices of the start-up,
* whose channels sit near VDD, and the three NMOS and one PMOS power-down switches.
Vcm_load clamp 0 {vcm}
XCLAMPN clamp true4 clamp 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCLAMPP clamp complement4 clamp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPULLUP_0 vdd true4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPULLUP_1 vdd true4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPULLUP_2 vdd true4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPULLUP_3 vdd true4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPULLUP_4 vdd true4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPULLUP_5 vdd true4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPULLUP_6 vdd true4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPULLUP_7 vdd true4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFF_NMOS 0 true4 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFF_OUTPUT 0 true4 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFF_STARTUP 0 true4 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFF_PMOS vdd complement4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gates on the trim lines
* Each TEN drives its trim switch in nb_bias, whose chain sits within about 85 mV of VSS. TENB drives nothing yet.
XTRIM0 0 true5 0 0 sky130_fd_pr__nfet_01v8 w=21 l=0.15 ad=6.09 as=6.09 pd=42.58 ps=42.58
XTRIM1 0 true6 0 0 sky130_fd_pr__nfet_01v8 w=21 l=0.15 ad=6.09 as=6.09 pd=42.58 ps=42.58
XTRIM2 0 true7 0 0 sky130_fd_pr__nfet_01v8 w=21 l=0.15 ad=6.09 as=6.09 pd=42.58 ps=42.58
XTRIM3 0 true8 0 0 sky130_fd_pr__nfet_01v8 w=21 l=0.15 ad=6.09 as=6.09 pd=42.58 ps=42.58

* wiring
* About 100 fF on each line until the macro is drawn and its routes are extracted.
Cwire_true0 true0 0 100f
Cwire_true1 true1 0 100f
Cwire_true2 true2 0 100f
Cwire_true3 true3 0 100f
Cwire_true4 true4 0 100f
Cwire_true5 true5 0 100f
Cwire_true6 true6 0 100f
Cwire_true7 true7 0 100f
Cwire_true8 true8 0 100f
Cwire_complement0 complement0 0 100f
Cwire_complement1 complement1 0 100f
Cwire_complement2 complement2 0 100f
Cwire_complement3 complement3 0 100f
Cwire_complement4 complement4 0 100f
Cwire_complement5 complement5 0 100f
Cwire_complement6 complement6 0 100f
Cwire_complement7 complement7 0 100f
Cwire_complement8 complement8 0 100f

.control
set num_threads=1
save vdd input0 input1 input2 input3 input4 input5 input6 input7 input8
+ true0 true1 true2 true3 true4 true5 true6 true7 true8
+ complement0 complement1 complement2 complement3 complement4 complement5 complement6 complement7 complement8
* With interp the points fall on a 50 ns grid, and step k is read 1 us after its inputs start to move.
let steps = 512
let grid = 50e-9
let stop = steps*step
tran 50n $&stop
let per_step = floor(step/grid + 0.5)
let read_at = floor(1e-6/grid + 0.5)
let last = (steps - 1)*per_step + read_at

* A run that stops short, or whose points are not on the grid, prints no figure.
let readable = 0
if length(time) gt last
  if abs(time[last] - (steps - 1)*step - 1e-6) lt 1e-9
    let readable = 1
  end
end
if readable eq 0
  echo "decode: the run holds no reading 1 us after its last step"
end

* worst distance from the selected rail over every step and line
let worst = 0
let inputs_wrong = 0
let k = 0
if readable eq 1
  while k lt steps
    let index = k*per_step + read_at
    let supply = v(vdd)[index]
    let weight = 1
    foreach bit 0 1 2 3 4 5 6 7 8
      let rail = supply*(floor(k/weight) - 2*floor(k/(2*weight)))
      let level = abs(v(true$bit)[index] - rail)
      let worst = (worst + level + abs(worst - level))/2
      let level = abs(v(complement$bit)[index] - (supply - rail))
      let worst = (worst + level + abs(worst - level))/2
      if abs(v(input$bit)[index] - rail) gt 1e-3
        let inputs_wrong = inputs_wrong + 1
      end
      let weight = 2*weight
    end
    let k = k + 1
  end
end

* an input off its own step means the bench drove something other than the code it reads
if inputs_wrong gt 0
  echo "decode: $&inputs_wrong input readings are off their step's rail"
end
if readable eq 1
  if inputs_wrong eq 0
    let worst_level_mv = 1e3*worst
    echo "worst_level_mv = $&worst_level_mv"
  end
end
.endc
.end
