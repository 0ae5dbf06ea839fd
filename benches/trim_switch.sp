nerve-biquad trim switches' share of the bias resistor at TRIM 15
.param code=15
.include $ROOT/benches/routes.spice
.include $ROOT/cells/nb_core.spice
.include $ROOT/cells/nb_top.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/trim.spice

XDUT vdd 0 vcm iin ilp ihp ibp ibs iap code0 code1 code2 code3 pd trim0 trim1 trim2 trim3 nb_top
Vdd vdd 0 {vdd}
Iin reference input_source dc 0 ac 0

* lone switches like the chain's, at the bottom and at the top of the chain
Vgate gate 0 {vdd}
Vbottom drain_bottom 0 1m
XBOTTOM drain_bottom gate 0 0 sky130_fd_pr__nfet_01v8 w=21 l=0.15 ad=6.09 as=6.09 pd=42.58 ps=42.58
Vtop_source source_top 0 85m
Vtop drain_top source_top 1m
XTOP drain_top gate source_top 0 sky130_fd_pr__nfet_01v8 w=21 l=0.15 ad=6.09 as=6.09 pd=42.58 ps=42.58

.control
set num_threads=1
let supply = @vdd[dc]
alter vtrim0 dc = $&supply
alter vtrim1 dc = $&supply
alter vtrim2 dc = $&supply
alter vtrim3 dc = $&supply
op

* drop across each closed switch against the whole chain
let chain = v(xdut.xbias.degeneration)
let drop3 = v(xdut.xbias.chain_15) - v(xdut.xbias.chain_23)
let drop2 = v(xdut.xbias.chain_23) - v(xdut.xbias.chain_27)
let drop1 = v(xdut.xbias.chain_27) - v(xdut.xbias.chain_29)
let drop0 = v(xdut.xbias.chain_29)
let chain_mv = 1e3*chain
echo "trim_chain_mv = $&chain_mv"
if chain > 0
  let share = 100*(drop0 + drop1 + drop2 + drop3)/chain
  let worst_drop_uv = 1e6*max(max(drop0, drop1), max(drop2, drop3))
  echo "trim_switch_share_pct = $&share"
  echo "trim_switch_worst_drop_uv = $&worst_drop_uv"
else
  echo "no voltage across the chain, so no share is printed"
end

* resistance of one closed switch
let bottom_ohm = 1m/abs(i(vbottom))
let top_ohm = 1m/abs(i(vtop))
echo "trim_switch_ohm_bottom = $&bottom_ohm"
echo "trim_switch_ohm_top = $&top_ohm"
.endc
.end
