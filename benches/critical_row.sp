critical row: keeper calibration over codes 0 to 7, then one-bit-mismatch search at the trimmed and default codes

.include cells/tcam_row.sp

vsupply supply 0 {vdd}

* phases through 100 ohm with 150 ps edges
* the clock rises near 0.8 ns and falls at 5.8 ns, where the flags are sampled
vpre pre_source 0 pwl(0 {vdd} 1.0n {vdd} 1.15n 0)
rpre pre_source pre 100
vpre_n pre_n_source 0 pwl(0 0 1.0n 0 1.15n {vdd})
rpre_n pre_n_source pre_n 100
veval eval_source 0 pwl(0 0 1.3n 0 1.45n {vdd})
reval eval_source eval 100

* keeper code, applied in precharge by the control loop
vken0 ken_n0_source 0 pwl(0 {vdd} 0.2n {vdd} 0.35n {vdd})
rken0 ken_n0_source ken_n0 100
vken1 ken_n1_source 0 pwl(0 {vdd} 0.2n {vdd} 0.35n {vdd})
rken1 ken_n1_source ken_n1 100
vken2 ken_n2_source 0 pwl(0 {vdd} 0.2n {vdd} 0.35n {vdd})
rken2 ken_n2_source ken_n2 100

.include benches/critical_row_rows.inc

.options klu
.save v(supply) v(sl15) v(match0) v(match16) v(match17) v(xrow0.xseg3.ml)

.control
let default_code = 2
let flag_r0 = vector(8)
let flag_r1 = vector(8)
let flag_table = vector(8)
let ml_table = vector(8)
let delay_table = vector(8)
let errors = vector(8)
let passing = vector(8)

* supply level for the code sources
op
let level = v(supply)
set supply_level = $&level

* one evaluation per code, set with alter so that no reset parses the netlist again
foreach code 0 1 2 3 4 5 6 7
  let bit0 = $code - 2 * floor($code / 2)
  let bit1 = floor($code / 2) - 2 * floor($code / 4)
  let bit2 = floor($code / 4)
  let ken0 = $supply_level * (1 - bit0)
  let ken1 = $supply_level * (1 - bit1)
  let ken2 = $supply_level * (1 - bit2)
  alter @vken0[pwl] = [ 0 $supply_level 0.2n $supply_level 0.35n $&ken0 ]
  alter @vken1[pwl] = [ 0 $supply_level 0.2n $supply_level 0.35n $&ken1 ]
  alter @vken2[pwl] = [ 0 $supply_level 0.2n $supply_level 0.35n $&ken2 ]
  tran 100p 5.8n
  let last = length(time) - 1
  let half = v(supply)[0] / 2
  let r0_now = v(match16)[last]
  let r1_now = v(match17)[last]
  let table_now = v(match0)[last]
  let const.flag_r0[$code] = r0_now gt half
  let const.flag_r1[$code] = r1_now gt half
  let const.flag_table[$code] = table_now gt half
  let ml_now = v(xrow0.xseg3.ml)[last]
  let const.ml_table[$code] = ml_now
  let const.delay_table[$code] = -1
  if table_now < half
    meas tran table_delay trig v(sl15) val=$&half rise=1 targ v(match0) val=$&half fall=1
    let const.delay_table[$code] = table_delay
  end
end
setplot const

* a code passes on an R0 match and an R1 miss
let passing = flag_r0 * (1 - flag_r1)
let errors = (1 - flag_r0) + flag_r1 + flag_table

* longest run of passing codes, the first on a tie
let best_length = 0
let best_low = -1
let run_length = 0
let k = 0
while k < 8
  let pass_now = passing[$&k]
  if pass_now > 0.5
    let run_length = run_length + 1
    if run_length > best_length
      let best_length = run_length
      let best_low = k - run_length + 1
    end
  else
    let run_length = 0
  end
  let k = k + 1
end

* no passing code keeps the default and counts as an error
let chosen = default_code
let extra = 1
if best_length > 0
  let best_high = best_low + best_length - 1
  let chosen = floor((best_low + best_high) / 2)
  let extra = 0
  echo "window_low = $&best_low"
  echo "window_high = $&best_high"
end
let errors_trimmed = errors[$&chosen] + extra
let errors_untrimmed = errors[$&default_code]
echo "code_trimmed = $&chosen"
echo "errors_trimmed = $&errors_trimmed"
echo "errors_untrimmed = $&errors_untrimmed"
let delay_chosen = delay_table[$&chosen]
if delay_chosen > 0
  let eval_ns = delay_chosen * 1e9
  echo "eval_ns = $&eval_ns"
end
let ml_sample_mv = ml_table[$&chosen] * 1000
echo "ml_sample_mv = $&ml_sample_mv"
let r0_hold_code7 = flag_r0[7]
let r1_discharge_code0 = 1 - flag_r1[0]
echo "r0_hold_code7 = $&r0_hold_code7"
echo "r1_discharge_code0 = $&r1_discharge_code0"
.endc
.end
