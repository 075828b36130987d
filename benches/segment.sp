segment: keeper trim of one stage-2 match-line segment, then all-match, one-bit, don't-care and multi-bit searches at the trimmed code

* drivers and load of the bench, from the blocks' schematics
.include cells/sl_driver.sp
.include cells/word_sense.sp

vsupply supply 0 {vdd}

* phases through 100 ohm with 150 ps edges
* both writes happen in precharge, the clock rises near 3.8 ns and falls at 8.8 ns, where the flags are sampled
vpre pre_source 0 pwl(0 {vdd} 4.0n {vdd} 4.15n 0)
rpre pre_source pre 100
veval eval_source 0 pwl(0 0 4.3n 0 4.45n {vdd})
reval eval_source eval 100

* eval2 falls 1.2 ns after eval, about where the stage timer puts it at tt in the bank
* the g node of a mismatching cell is at the rail by then at ss too, so a later eval2 would change little
veval2 eval2_n_source 0 pwl(0 {vdd} 5.5n {vdd} 5.65n 0)
reval2 eval2_n_source eval2_n 100

* keeper code, applied in precharge by the control loop
vken0 ken_n0_source 0 pwl(0 {vdd} 0.2n {vdd} 0.35n {vdd})
rken0 ken_n0_source ken_n0 100
vken1 ken_n1_source 0 pwl(0 {vdd} 0.2n {vdd} 0.35n {vdd})
rken1 ken_n1_source ken_n1 100
vken2 ken_n2_source 0 pwl(0 {vdd} 0.2n {vdd} 0.35n {vdd})
rken2 ken_n2_source ken_n2 100

* two writes in precharge, the complement of the pattern and then the pattern
* the operating point leaves every SRAM half near its metastable level, so the first write sets a known state and
* the second must flip every half
vwl wl_source 0 pwl(0 0 0.4n 0 0.55n {vdd} 1.3n {vdd} 1.45n 0 2.0n 0 2.15n {vdd} 2.9n {vdd} 3.05n 0)
rwl wl_source wl 100
vfirst first_write 0 pwl(0 0 0.2n 0 0.35n 1 1.6n 1 1.75n 0)
vsecond second_write 0 pwl(0 0 1.8n 0 1.95n 1 3.2n 1 3.35n 0)

* stored z and o levels of each cell, set by the control loop
vz0 z0 0 0
vo0 o0 0 0
vz1 z1 0 0
vo1 o1 0 0
vz2 z2 0 0
vo2 o2 0 0
vz3 z3 0 0
vo3 o3 0 0

* bit lines, high outside the writes, through 100 ohm onto 20 fF of wire, 17 other rows at 1.15 fF a row
bblz0 blz0_source 0 v = v(supply) - v(first_write) * v(z0) - v(second_write) * (v(supply) - v(z0))
bblz_n0 blz_n0_source 0 v = v(supply) - v(first_write) * (v(supply) - v(z0)) - v(second_write) * v(z0)
bblo0 blo0_source 0 v = v(supply) - v(first_write) * v(o0) - v(second_write) * (v(supply) - v(o0))
bblo_n0 blo_n0_source 0 v = v(supply) - v(first_write) * (v(supply) - v(o0)) - v(second_write) * v(o0)
bblz1 blz1_source 0 v = v(supply) - v(first_write) * v(z1) - v(second_write) * (v(supply) - v(z1))
bblz_n1 blz_n1_source 0 v = v(supply) - v(first_write) * (v(supply) - v(z1)) - v(second_write) * v(z1)
bblo1 blo1_source 0 v = v(supply) - v(first_write) * v(o1) - v(second_write) * (v(supply) - v(o1))
bblo_n1 blo_n1_source 0 v = v(supply) - v(first_write) * (v(supply) - v(o1)) - v(second_write) * v(o1)
bblz2 blz2_source 0 v = v(supply) - v(first_write) * v(z2) - v(second_write) * (v(supply) - v(z2))
bblz_n2 blz_n2_source 0 v = v(supply) - v(first_write) * (v(supply) - v(z2)) - v(second_write) * v(z2)
bblo2 blo2_source 0 v = v(supply) - v(first_write) * v(o2) - v(second_write) * (v(supply) - v(o2))
bblo_n2 blo_n2_source 0 v = v(supply) - v(first_write) * (v(supply) - v(o2)) - v(second_write) * v(o2)
bblz3 blz3_source 0 v = v(supply) - v(first_write) * v(z3) - v(second_write) * (v(supply) - v(z3))
bblz_n3 blz_n3_source 0 v = v(supply) - v(first_write) * (v(supply) - v(z3)) - v(second_write) * v(z3)
bblo3 blo3_source 0 v = v(supply) - v(first_write) * v(o3) - v(second_write) * (v(supply) - v(o3))
bblo_n3 blo_n3_source 0 v = v(supply) - v(first_write) * (v(supply) - v(o3)) - v(second_write) * v(o3)
rblz0 blz0_source blz0 100
rblz_n0 blz_n0_source blz_n0 100
rblo0 blo0_source blo0 100
rblo_n0 blo_n0_source blo_n0 100
rblz1 blz1_source blz1 100
rblz_n1 blz_n1_source blz_n1 100
rblo1 blo1_source blo1 100
rblo_n1 blo_n1_source blo_n1 100
rblz2 blz2_source blz2 100
rblz_n2 blz_n2_source blz_n2 100
rblo2 blo2_source blo2 100
rblo_n2 blo_n2_source blo_n2 100
rblz3 blz3_source blz3 100
rblz_n3 blz_n3_source blz_n3 100
rblo3 blo3_source blo3 100
rblo_n3 blo_n3_source blo_n3 100
cw_blz0 blz0 0 20f
cw_blz_n0 blz_n0 0 20f
cw_blo0 blo0 0 20f
cw_blo_n0 blo_n0 0 20f
cw_blz1 blz1 0 20f
cw_blz_n1 blz_n1 0 20f
cw_blo1 blo1 0 20f
cw_blo_n1 blo_n1 0 20f
cw_blz2 blz2 0 20f
cw_blz_n2 blz_n2 0 20f
cw_blo2 blo2 0 20f
cw_blo_n2 blo_n2 0 20f
cw_blz3 blz3 0 20f
cw_blz_n3 blz_n3 0 20f
cw_blo3 blo3 0 20f
cw_blo_n3 blo_n3 0 20f

* key of each column, latched in precharge, every column cared
vkey0 key0_source 0 0
rkey0 key0_source key0 1k
vkey1 key1_source 0 0
rkey1 key1_source key1 1k
vkey2 key2_source 0 0
rkey2 key2_source key2 1k
vkey3 key3_source 0 0
rkey3 key3_source key3 1k

* search-line drivers
xsl0 key0 supply eval sl0 slb0 supply 0 sl_driver
xsl1 key1 supply eval sl1 slb1 supply 0 sl_driver
xsl2 key2 supply eval sl2 slb2 supply 0 sl_driver
xsl3 key3 supply eval sl3 slb3 supply 0 sl_driver

* the other 17 rows as one comparison device a line, on and passing onto their g nodes, plus their line
* 1.05 fF a row from the extraction of the segment, and 1 fF to the driver
xother_sl0 sl0 0 other_sl0 supply sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=17 ; one per row, the worst case of every row mismatching on this line
cg_other_sl0 other_sl0 0 41f ; g nodes of 17 rows
cw_sl0 sl0 0 19f
xother_slb0 slb0 0 other_slb0 supply sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=17
cg_other_slb0 other_slb0 0 41f
cw_slb0 slb0 0 19f
xother_sl1 sl1 0 other_sl1 supply sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=17
cg_other_sl1 other_sl1 0 41f
cw_sl1 sl1 0 19f
xother_slb1 slb1 0 other_slb1 supply sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=17
cg_other_slb1 other_slb1 0 41f
cw_slb1 slb1 0 19f
xother_sl2 sl2 0 other_sl2 supply sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=17
cg_other_sl2 other_sl2 0 41f
cw_sl2 sl2 0 19f
xother_slb2 slb2 0 other_slb2 supply sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=17
cg_other_slb2 other_slb2 0 41f
cw_slb2 slb2 0 19f
xother_sl3 sl3 0 other_sl3 supply sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=17
cg_other_sl3 other_sl3 0 41f
cw_sl3 sl3 0 19f
xother_slb3 slb3 0 other_slb3 supply sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=17
cg_other_slb3 other_slb3 0 41f
cw_slb3 slb3 0 19f

* segment under test, in stage 2
xdut wl blz0 blz_n0 blo0 blo_n0 sl0 slb0 blz1 blz_n1 blo1 blo_n1 sl1 slb1
+ blz2 blz_n2 blo2 blo_n2 sl2 slb2 blz3 blz_n3 blo3 blo_n3 sl3 slb3
+ pre en ken_n0 ken_n1 ken_n2 miss supply supply 0 ml_segment

* word sense, the segment on miss3 at the far end of the row
* miss0 is held low, so en follows eval2 as in a word whose segment 0 matched
xsense 0 0 0 miss eval2_n match en supply supply 0 word_sense
xother_footers 0 en 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 ; footers of the other two stage-2 segments

.options klu
.save v(supply) v(miss) v(xdut.ml) v(sl0) v(slb0) v(sl1) v(slb1) v(sl2) v(slb2) v(sl3) v(slb3)

.control
set num_threads=1
let default_code = 2

* each search is a stored pattern (0 is 0101 from cell 0, 1 is 1010, 2 is all X searched with 0101) and the key
* bits it inverts: 0 all match, 1 to 8 one bit, 9 all X, 10 every bit
compose base values 0 0 0 0 0 1 1 1 1 2 0
compose inverted values 0 1 2 4 8 1 2 4 8 0 15
compose weight values 1 2 4 8
let searches = length(base)

* trim on all X, which droops most, and on a mismatch in cell 3, farthest from the sense inverter, which stores 0
* so that sl3 lifts its g as in R1
let hold_search = 9
let discharge_search = 8

* results, kept in const across the transient plots
let hold_ok = vector(8) * 0
let discharge_ok = vector(8) * 0
let wrong = vector(searches) * 0
let discharge_time = vector(searches) * 0
let droop = vector(searches) * 0
let miss_final = 0
let discharge_now = 0
let ml_precharged = 0
let ml_lowest = 0

* supply level for the data, key and code sources
op
let level = v(supply)
set supply_level = $&level
setplot const
let level = $supply_level
let half = level / 2

* 16 trim steps, hold then discharge at each code, then every search at the trimmed code
let step = 0
while step < 16 + searches
  setplot const
  if step < 16
    let code = floor(step / 2)
    let search = hold_search
    if step - 2 * code > 0.5
      let search = discharge_search
    end
  else
    let code = chosen
    let search = step - 16
  end

  * keeper code in precharge
  let bit0 = code - 2 * floor(code / 2)
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit2 = floor(code / 4)
  let ken0 = level * (1 - bit0)
  let ken1 = level * (1 - bit1)
  let ken2 = level * (1 - bit2)
  alter @vken0[pwl] = [ 0 $supply_level 0.2n $supply_level 0.35n $&ken0 ]
  alter @vken1[pwl] = [ 0 $supply_level 0.2n $supply_level 0.35n $&ken1 ]
  alter @vken2[pwl] = [ 0 $supply_level 0.2n $supply_level 0.35n $&ken2 ]

  * stored trits and key, where 0 sets z, 1 sets o and X leaves both low
  let pattern = base[search]
  let mask = inverted[search]
  let expect_miss = (pattern lt 2) * (mask gt 0)
  let flips = 0
  foreach cell 0 1 2 3
    let stored = ($cell + pattern) - 2 * floor(($cell + pattern) / 2)
    let key_bit = $cell - 2 * floor($cell / 2)
    if pattern < 1.5
      let key_bit = stored
    end
    let flip = floor(mask / weight[$cell]) - 2 * floor(mask / weight[$cell] / 2)
    let flips = flips + flip
    let key_bit = key_bit + flip - 2 * key_bit * flip
    let z_level = level * (pattern lt 2) * (1 - stored)
    let o_level = level * (pattern lt 2) * stored
    let key_level = level * key_bit
    alter vz$cell = $&z_level
    alter vo$cell = $&o_level
    alter vkey$cell = $&key_level
    if flip > 0.5
      set trit = $cell
      set line = sl
      if stored > 0.5
        set line = slb
      end
    end
  end
  let single = flips eq 1

  tran 20p 8.8n
  let last = length(time) - 1
  let const.miss_final = v(miss)[last]
  if step > 15
    if const.expect_miss < 0.5
      meas tran ml_precharged find v(xdut.ml) at=4.0n
      meas tran ml_lowest min v(xdut.ml) from=4.0n to=8.8n
      let const.ml_precharged = ml_precharged
      let const.ml_lowest = ml_lowest
    end
    * a failed measure leaves discharge_now at its const value 0, which discharge_ns leaves out
    if const.single > 0.5
      let const.discharge_now = 0
      if v(miss)[last] > const.half
        meas tran discharge_now trig v($line$trit) val=$&const.half rise=1 targ v(miss) val=$&const.half td=4.0n rise=1
        let const.discharge_now = discharge_now
      end
    end
  end
  setplot const

  * flag against the expected rail, within 20% of vdd
  let right = expect_miss * (miss_final gt 0.8 * level) + (1 - expect_miss) * (miss_final lt 0.2 * level)
  if step < 16
    if search = hold_search
      let hold_ok[code] = right
    else
      let discharge_ok[code] = right
    end
  else
    let wrong[search] = 1 - right
    if expect_miss < 0.5
      let droop[search] = ml_precharged - ml_lowest
    end
    if single > 0.5
      let discharge_time[search] = discharge_now
    end
  end

  * middle of the longest passing run, the first on a tie, as the calibration logic chooses it
  if step = 15
    let passing = hold_ok * discharge_ok
    let run_length = 0
    let run_start = 0
    let best_length = 0
    let best_start = 0
    let k = 0
    while k < 8
      if passing[k] > 0.5
        if run_length = 0
          let run_start = k
        end
        let run_length = run_length + 1
        if run_length > best_length
          let best_length = run_length
          let best_start = run_start
        end
      else
        let run_length = 0
      end
      let k = k + 1
    end

    * no passing code keeps the default and counts as an error
    let chosen = default_code
    let trim_errors = 1
    if best_length > 0
      let chosen = best_start + floor((best_length - 1) / 2)
      let trim_errors = 0
      let window_high = best_start + best_length - 1
      echo "window_low = $&best_start"
      echo "window_high = $&window_high"
    end
  end

  let step = step + 1
end
setplot const

let errors = mean(wrong) * searches + trim_errors
let droop_mv = 1e3 * vecmax(droop)
echo "code_trimmed = $&chosen"
echo "errors = $&errors"
echo "droop_mv = $&droop_mv"
if vecmax(discharge_time) > 0
  let discharge_ns = 1e9 * vecmax(discharge_time)
  echo "discharge_ns = $&discharge_ns"
end
.endc
.end
