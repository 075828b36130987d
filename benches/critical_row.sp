critical row: keeper calibration over codes 0 to 7, then one-bit-mismatch searches in segment 0 and in segment 3 at the trimmed and default codes

.include cells/tcam_row.sp

vsupply supply 0 {vdd}

* phases through 100 ohm with 150 ps edges
* the clock rises near 0.1 ns and falls at 5.1 ns, where the flags are sampled
* each transient starts from the precharged operating point, so precharge is cut to the 0.3 ns before pre falls
vpre pre_source 0 pwl(0 {vdd} 0.3n {vdd} 0.45n 0)
rpre pre_source pre 100
veval eval_source 0 pwl(0 0 0.6n 0 0.75n {vdd})
reval eval_source eval 100

* keeper code, held by the control loop from before precharge, so it is part of the operating point
vken0 ken_n0_source 0 {vdd}
rken0 ken_n0_source ken_n0 100
vken1 ken_n1_source 0 {vdd}
rken1 ken_n1_source ken_n1 100
vken2 ken_n2_source 0 {vdd}
rken2 ken_n2_source ken_n2 100

* key of the two columns that each mismatch search inverts, latched in precharge
vkey3 key3_source 0 0
rkey3 key3_source key3 1k
vkey15 key15_source 0 {vdd}
rkey15 key15_source key15 1k

.include benches/critical_row_rows.inc

.options klu
.save v(supply) v(eval) v(sl3) v(slb15) v(match0) v(match16) v(match17) v(t_miss) v(eval2_n)

.control
set num_threads=1
set filetype=binary
let default_code = 2
let flag_r0 = vector(8) * 0
let flag_r1 = vector(8) * 0
let passing = vector(8) * 0

* supply level for the code and key sources
let level = @vsupply[dc]
set supply_level = $&level

* one evaluation a code and key, set with alter so that no reset parses the netlist again
* search 0 is the pattern, 1 inverts trit 3 (segment 0), 2 inverts trit 15 (segment 3); the pattern holds 0 in
* trit 3 and 1 in trit 15
* each evaluation goes to its own raw file, which tcam.critical_row_measure reads for the flags and delays
set codes = ( 0 1 2 3 4 5 6 7 )
set name = calibration
foreach search 0 1 2
  if $search = 1
    alter vkey3 = $supply_level
    set name = segment0
  end
  if $search = 2
    alter vkey3 = 0
    alter vkey15 = 0
    set name = stage2
  end
  if $search > 0
    set codes = ( $&const.chosen $&const.default_code )
    * a trim to the default code serves both counts with one search
    if const.chosen = const.default_code
      set codes = ( $&const.chosen )
    end
  end
  foreach code $codes
    let bit0 = $code - 2 * floor($code / 2)
    let bit1 = floor($code / 2) - 2 * floor($code / 4)
    let bit2 = floor($code / 4)
    let ken0 = $supply_level * (1 - bit0)
    let ken1 = $supply_level * (1 - bit1)
    let ken2 = $supply_level * (1 - bit2)
    alter vken0 = $&ken0
    alter vken1 = $&ken1
    alter vken2 = $&ken2
    tran 100p 5.1n
    write {$name}_code{$code}.raw v(eval) v(sl3) v(slb15) v(match0) v(match16) v(match17) v(t_miss) v(eval2_n)
    if $search = 0
      let last = length(time) - 1
      let half = v(supply)[0] / 2
      let r0_now = v(match16)[last]
      let r1_now = v(match17)[last]
      let const.flag_r0[$code] = r0_now gt half
      let const.flag_r1[$code] = r1_now gt half
    end
  end

  * after the calibration searches, the trimmed code as the logic chooses it, at vdd/2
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

    * no passing code keeps the default, which the measurement counts as an error
    let chosen = default_code
    if best_length > 0
      let best_high = best_low + best_length - 1
      let chosen = floor((best_low + best_high) / 2)
      echo "window_low = $&best_low"
      echo "window_high = $&best_high"
    end
    echo "code_trimmed = $&chosen"
  end
end
setplot const

let r0_hold_code7 = flag_r0[7]
let r1_discharge_code0 = 1 - flag_r1[0]
let r1_hold_code7 = flag_r1[7]
echo "r0_hold_code7 = $&r0_hold_code7"
echo "r1_discharge_code0 = $&r1_discharge_code0"
echo "r1_hold_code7 = $&r1_hold_code7"
.endc
.end
