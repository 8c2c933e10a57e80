fine DAC code steps: ring period after each step, band 2
.lib dac_corners.lib ss
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../analog/bias.spice
.include ../../analog/dco_core.spice
.include ../../analog/fine_dac.spice
.include ../../analog/d2s_buffer.spice
.options method=trap

* CORNER
* Section ss or tt of dac_corners.lib sets the models, temperature and vdd. Run from this folder
* with SPICE_USERINIT_DIR pointing at spiceinit.

* SUPPLY
* Everything is enabled from the operating point, and stage 0 is pushed apart so the ring
* starts at once.
vsupply vdd 0 {vdd}
.ic v(r0p)=1.2 v(r0n)=0.2

* BAND 2
vband0 band0 0 0
vband1 band1 0 {vdd}
vband2 band2 0 0
vband3 band3 0 0
vband4 band4 0 0

* CODE LINES
* Codes 478, 334, 318, 302, 318 and 462, one every 25 ns from 30 ns, each line behind a kit
* buffer as in the loop.
vt0 t0_source 0 {vdd}
xt0 t0_source 0 0 vdd vdd t0 sky130_fd_sc_hd__buf_2
vt1 t1_source 0 {vdd}
xt1 t1_source 0 0 vdd vdd t1 sky130_fd_sc_hd__buf_2
vt2 t2_source 0 {vdd}
xt2 t2_source 0 0 vdd vdd t2 sky130_fd_sc_hd__buf_2
vt3 t3_source 0 {vdd}
xt3 t3_source 0 0 vdd vdd t3 sky130_fd_sc_hd__buf_2
vt4 t4_source 0 {vdd}
xt4 t4_source 0 0 vdd vdd t4 sky130_fd_sc_hd__buf_2
vt5 t5_source 0 {vdd}
xt5 t5_source 0 0 vdd vdd t5 sky130_fd_sc_hd__buf_2
vt6 t6_source 0 {vdd}
xt6 t6_source 0 0 vdd vdd t6 sky130_fd_sc_hd__buf_2
vt7 t7_source 0 {vdd}
xt7 t7_source 0 0 vdd vdd t7 sky130_fd_sc_hd__buf_2
vt8 t8_source 0 {vdd}
xt8 t8_source 0 0 vdd vdd t8 sky130_fd_sc_hd__buf_2
vt9 t9_source 0 pwl(0 {vdd} 55n {vdd} 55.1n 0 130n 0 130.1n {vdd})
xt9 t9_source 0 0 vdd vdd t9 sky130_fd_sc_hd__buf_2
vt10 t10_source 0 pwl(0 {vdd} 30n {vdd} 30.1n 0 130n 0 130.1n {vdd})
xt10 t10_source 0 0 vdd vdd t10 sky130_fd_sc_hd__buf_2
vt11 t11_source 0 pwl(0 {vdd} 30n {vdd} 30.1n 0 130n 0 130.1n {vdd})
xt11 t11_source 0 0 vdd vdd t11 sky130_fd_sc_hd__buf_2
vt12 t12_source 0 pwl(0 {vdd} 30n {vdd} 30.1n 0 130n 0 130.1n {vdd})
xt12 t12_source 0 0 vdd vdd t12 sky130_fd_sc_hd__buf_2
vt13 t13_source 0 pwl(0 {vdd} 30n {vdd} 30.1n 0 130n 0 130.1n {vdd})
xt13 t13_source 0 0 vdd vdd t13 sky130_fd_sc_hd__buf_2
vt14 t14_source 0 0
xt14 t14_source 0 0 vdd vdd t14 sky130_fd_sc_hd__buf_2
vt15 t15_source 0 0
xt15 t15_source 0 0 vdd vdd t15 sky130_fd_sc_hd__buf_2
vt16 t16_source 0 0
xt16 t16_source 0 0 vdd vdd t16 sky130_fd_sc_hd__buf_2
vt17 t17_source 0 0
xt17 t17_source 0 0 vdd vdd t17 sky130_fd_sc_hd__buf_2
vt18 t18_source 0 0
xt18 t18_source 0 0 vdd vdd t18 sky130_fd_sc_hd__buf_2
vt19 t19_source 0 0
xt19 t19_source 0 0 vdd vdd t19 sky130_fd_sc_hd__buf_2
vt20 t20_source 0 0
xt20 t20_source 0 0 vdd vdd t20 sky130_fd_sc_hd__buf_2
vt21 t21_source 0 0
xt21 t21_source 0 0 vdd vdd t21 sky130_fd_sc_hd__buf_2
vt22 t22_source 0 0
xt22 t22_source 0 0 vdd vdd t22 sky130_fd_sc_hd__buf_2
vt23 t23_source 0 0
xt23 t23_source 0 0 vdd vdd t23 sky130_fd_sc_hd__buf_2
vt24 t24_source 0 0
xt24 t24_source 0 0 vdd vdd t24 sky130_fd_sc_hd__buf_2
vt25 t25_source 0 0
xt25 t25_source 0 0 vdd vdd t25 sky130_fd_sc_hd__buf_2
vt26 t26_source 0 0
xt26 t26_source 0 0 vdd vdd t26 sky130_fd_sc_hd__buf_2
vt27 t27_source 0 0
xt27 t27_source 0 0 vdd vdd t27 sky130_fd_sc_hd__buf_2
vt28 t28_source 0 0
xt28 t28_source 0 0 vdd vdd t28 sky130_fd_sc_hd__buf_2
vt29 t29_source 0 0
xt29 t29_source 0 0 vdd vdd t29 sky130_fd_sc_hd__buf_2
vt30 t30_source 0 0
xt30 t30_source 0 0 vdd vdd t30 sky130_fd_sc_hd__buf_2
vb0 b0_source 0 0
xb0 b0_source 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2
vb1 b1_source 0 {vdd}
xb1 b1_source 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
vb2 b2_source 0 {vdd}
xb2 b2_source 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
vb3 b3_source 0 {vdd}
xb3 b3_source 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_2
vb4 b4_source 0 pwl(0 {vdd} 30n {vdd} 30.1n 0 55n 0 55.1n {vdd} 80n {vdd} 80.1n 0 105n 0 105.1n {vdd} 130n {vdd} 130.1n 0)
xb4 b4_source 0 0 vdd vdd b4 sky130_fd_sc_hd__buf_2

* OSCILLATOR
xbias vdd 0 vdd pbias nbias bias
xdco vdd 0 vdd pbias vring band0 band1 band2 band3 band4 r0p r0n r1p r1n r2p r2n r3p r3n dco_core
xdac vdd 0 vdd pbias t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20
+ t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 b0 b1 b2 b3 b4 vring fine_dac
cw_vring vring 0 5f
cw_pbias pbias 0 10f
xnbias_load vdd nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutput vdd 0 vdd r0p r0n clk_out d2s_buffer
cload clk_out 0 100f
cw_clk_out clk_out 0 5f

.control
set num_threads=1
tran 10p 155n 0 10p

* RING EDGES
let edge = vector(200) * 0
let count = 0
let last = 0
while count < 200
  let next = count + 1
  set rise = "$&next"
  meas tran crossing when v(r0p)=v(r0n) rise=$rise from=5n
  if crossing <= last
    break
  end
  let edge[count] = crossing
  let last = crossing
  let count = count + 1
end

* STEP RESPONSES
* For each step, the period change against the mean of the three periods before it: the mean
* over periods ending within 2 ns, within 2 to 12 ns, and within 20 to 25 ns (final), the
* largest change against the final one's sign, and the time to 80 % of the final change.
* The spread of the settled periods (20 to 25 ns) shows the numerical floor of these figures.
let step = 0
while step < 5
  let start = 30e-9 + 25e-9 * step
  let base = 0
  let base_count = 0
  let early = 0
  let early_count = 0
  let middle = 0
  let middle_count = 0
  let final = 0
  let final_count = 0
  let index = 1
  while index < count
    let period = edge[index] - edge[index - 1]
    let after = edge[index] - start
    if after <= 0
      if after > -3.8e-9
        let base = base + period
        let base_count = base_count + 1
      end
    end
    if after > 0
      if after <= 2e-9
        let early = early + period
        let early_count = early_count + 1
      end
      if after > 2e-9
        if after <= 12e-9
          let middle = middle + period
          let middle_count = middle_count + 1
        end
      end
      if after > 20e-9
        if after <= 25e-9
          let final = final + period
          let final_count = final_count + 1
        end
      end
    end
    let index = index + 1
  end
  let base = base / base_count
  let early_ps = 1e12 * (early / early_count - base)
  let middle_ps = 1e12 * (middle / middle_count - base)
  let final_ps = 1e12 * (final / final_count - base)
  let sign = final_ps / abs(final_ps)
  let wrong_ps = 0
  let settle_ns = 25
  let spread_ps = 0
  let index = 1
  while index < count
    let after = edge[index] - start
    if after > 0
      if after <= 25e-9
        let change = 1e12 * (edge[index] - edge[index - 1] - base)
        if -sign * change > wrong_ps
          let wrong_ps = -sign * change
        end
        if after > 20e-9
          if abs(change - final_ps) > spread_ps
            let spread_ps = abs(change - final_ps)
          end
        end
        if sign * change >= 0.8 * abs(final_ps)
          if settle_ns >= 25
            let settle_ns = 1e9 * after
          end
        end
      end
    end
    let index = index + 1
  end
  let base_ps = 1e12 * base
  let wrong_pct = 100 * wrong_ps / abs(final_ps)
  echo step $&step
  print base_ps early_ps middle_ps final_ps wrong_ps wrong_pct settle_ns spread_ps
  let step = step + 1
end
.endc
.end
