critical row: keeper calibration over codes 0 to 7, then one-bit-mismatch searches in segment 0 and in segment 3 at the trimmed and default codes

.include cells/tcam_row.sp

vsupply supply 0 {vdd}

* phases through 100 ohm with 150 ps edges
* the clock rises near 0.8 ns and falls at 5.8 ns, where the flags are sampled
vpre pre_source 0 pwl(0 {vdd} 1.0n {vdd} 1.15n 0)
rpre pre_source pre 100
veval eval_source 0 pwl(0 0 1.3n 0 1.45n {vdd})
reval eval_source eval 100

* keeper code, applied in precharge by the control loop
vken0 ken_n0_source 0 pwl(0 {vdd} 0.2n {vdd} 0.35n {vdd})
rken0 ken_n0_source ken_n0 100
vken1 ken_n1_source 0 pwl(0 {vdd} 0.2n {vdd} 0.35n {vdd})
rken1 ken_n1_source ken_n1 100
vken2 ken_n2_source 0 pwl(0 {vdd} 0.2n {vdd} 0.35n {vdd})
rken2 ken_n2_source ken_n2 100

* key of the two columns that each mismatch search inverts, latched in precharge
vkey3 key3_source 0 0
rkey3 key3_source key3 1k
vkey15 key15_source 0 {vdd}
rkey15 key15_source key15 1k

.include benches/critical_row_rows.inc

.options klu
.save v(supply) v(sl3) v(slb15) v(match0) v(match16) v(match17) v(t_miss) v(eval2_n)

.control
set num_threads=1
let default_code = 2
let flag_r0 = vector(8) * 0
let flag_r1 = vector(8) * 0
let flag_segment0 = vector(8) * 0
let flag_stage2 = vector(8) * 0
let delay_segment0 = vector(8) * 0
let delay_stage2 = vector(8) * 0
let stage_margin = vector(8) * 0
let passing = vector(8) * 0

* supply level for the code and key sources
op
let level = v(supply)
set supply_level = $&level

* one evaluation a code and key, set with alter so that no reset parses the netlist again
* search 0 is the pattern, 1 inverts trit 3 (segment 0), 2 inverts trit 15 (segment 3); the pattern holds 0 in
* trit 3 and 1 in trit 15
set codes = ( 0 1 2 3 4 5 6 7 )
foreach search 0 1 2
  if $search = 1
    alter vkey3 = $supply_level
  end
  if $search = 2
    alter vkey3 = 0
    alter vkey15 = 0
  end
  if $search > 0
    set codes = ( $&const.chosen $&const.default_code )
  end
  foreach code $codes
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
    let flag_now = v(match0)[last]
    if $search = 0
      let r0_now = v(match16)[last]
      let r1_now = v(match17)[last]
      let const.flag_r0[$code] = r0_now gt half
      let const.flag_r1[$code] = r1_now gt half
    end
    if $search = 1
      let const.flag_segment0[$code] = flag_now gt half
      let const.delay_segment0[$code] = -1
      if flag_now < half
        meas tran delay_segment0_now trig v(sl3) val=$&half rise=1 targ v(match0) val=$&half fall=1
        let const.delay_segment0[$code] = delay_segment0_now
      end
    end
    if $search = 2
      let const.flag_stage2[$code] = flag_now gt half
      let const.delay_stage2[$code] = -1
      if flag_now < half
        meas tran delay_stage2_now trig v(slb15) val=$&half rise=1 targ v(match0) val=$&half fall=1
        meas tran stage_margin_now trig v(t_miss) val=$&half rise=1 targ v(eval2_n) val=$&half fall=1
        let const.delay_stage2[$code] = delay_stage2_now
        let const.stage_margin[$code] = stage_margin_now
      end
    end
  end

  * after the calibration searches, the trimmed code as the logic chooses it
  if $search = 0
    setplot const
    let passing = flag_r0 * (1 - flag_r1)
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
  end
end
setplot const

let errors_trimmed = (1 - flag_r0[$&chosen]) + flag_r1[$&chosen] + flag_segment0[$&chosen] + flag_stage2[$&chosen] + extra
let errors_untrimmed = (1 - flag_r0[$&default_code]) + flag_r1[$&default_code] + flag_segment0[$&default_code] + flag_stage2[$&default_code]
echo "code_trimmed = $&chosen"
echo "errors_trimmed = $&errors_trimmed"
echo "errors_untrimmed = $&errors_untrimmed"

* single-mismatch evaluation, the slower of segment 0 and segment 3
let segment0_chosen = delay_segment0[$&chosen]
let stage2_chosen = delay_stage2[$&chosen]
if segment0_chosen > 0
  let eval_segment0_ns = segment0_chosen * 1e9
  echo "eval_segment0_ns = $&eval_segment0_ns"
end
if stage2_chosen > 0
  let eval_stage2_ns = stage2_chosen * 1e9
  let stage_margin_ns = stage_margin[$&chosen] * 1e9
  echo "eval_stage2_ns = $&eval_stage2_ns"
  echo "stage_margin_ns = $&stage_margin_ns"
end
if segment0_chosen > 0
  if stage2_chosen > 0
    let eval_ns = 1e9 * ((segment0_chosen gt stage2_chosen) * segment0_chosen + (segment0_chosen le stage2_chosen) * stage2_chosen)
    echo "eval_ns = $&eval_ns"
  end
end

let r0_hold_code7 = flag_r0[7]
let r1_discharge_code0 = 1 - flag_r1[0]
let r1_hold_code7 = flag_r1[7]
echo "r0_hold_code7 = $&r0_hold_code7"
echo "r1_discharge_code0 = $&r1_discharge_code0"
echo "r1_hold_code7 = $&r1_hold_code7"
.endc
.end
