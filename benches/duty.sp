duty testbench: DCO and output buffer at 800 MHz into 100 fF
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../analog/bias.spice
.include ../analog/dco_core.spice
.include ../analog/fine_dac.spice
.include ../analog/d2s_buffer.spice
.include ../analog/tspc_div2.spice
.param vdd=1.8
.param band=16 fine=512
.options method=trap

* SUPPLY
* Bias and ring stay enabled. Each run starts from the operating point with stage 0 pushed
* apart. The ring then runs about 1 % fast for 35 to 45 ns, so nothing is timed before 50 ns.
vsupply vdd 0 {vdd}
.ic v(r0p)=1.2 v(r0n)=0.2

* CODE LINES
* Static levels from the band and fine parameters, each behind about 1 kohm of poly as the
* controller's flops would be. Bit k of a code is floor(code / 2^k) - 2 floor(code / 2^(k+1)).
vband0 band0_source 0 {vdd*(floor(band/1)-2*floor(band/2))}
xband0 band0_source band0 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vband1 band1_source 0 {vdd*(floor(band/2)-2*floor(band/4))}
xband1 band1_source band1 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vband2 band2_source 0 {vdd*(floor(band/4)-2*floor(band/8))}
xband2 band2_source band2 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vband3 band3_source 0 {vdd*(floor(band/8)-2*floor(band/16))}
xband3 band3_source band3 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vband4 band4_source 0 {vdd*(floor(band/16)-2*floor(band/32))}
xband4 band4_source band4 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vthermometer0 t0_source 0 {vdd*min(max(floor(fine/32)-0,0),1)}
xthermometer0 t0_source t0 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vthermometer1 t1_source 0 {vdd*min(max(floor(fine/32)-1,0),1)}
xthermometer1 t1_source t1 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vthermometer2 t2_source 0 {vdd*min(max(floor(fine/32)-2,0),1)}
xthermometer2 t2_source t2 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vthermometer3 t3_source 0 {vdd*min(max(floor(fine/32)-3,0),1)}
xthermometer3 t3_source t3 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vthermometer4 t4_source 0 {vdd*min(max(floor(fine/32)-4,0),1)}
xthermometer4 t4_source t4 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vthermometer5 t5_source 0 {vdd*min(max(floor(fine/32)-5,0),1)}
xthermometer5 t5_source t5 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vthermometer6 t6_source 0 {vdd*min(max(floor(fine/32)-6,0),1)}
xthermometer6 t6_source t6 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vthermometer7 t7_source 0 {vdd*min(max(floor(fine/32)-7,0),1)}
xthermometer7 t7_source t7 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vthermometer8 t8_source 0 {vdd*min(max(floor(fine/32)-8,0),1)}
xthermometer8 t8_source t8 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vthermometer9 t9_source 0 {vdd*min(max(floor(fine/32)-9,0),1)}
xthermometer9 t9_source t9 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vthermometer10 t10_source 0 {vdd*min(max(floor(fine/32)-10,0),1)}
xthermometer10 t10_source t10 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vthermometer11 t11_source 0 {vdd*min(max(floor(fine/32)-11,0),1)}
xthermometer11 t11_source t11 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vthermometer12 t12_source 0 {vdd*min(max(floor(fine/32)-12,0),1)}
xthermometer12 t12_source t12 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vthermometer13 t13_source 0 {vdd*min(max(floor(fine/32)-13,0),1)}
xthermometer13 t13_source t13 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vthermometer14 t14_source 0 {vdd*min(max(floor(fine/32)-14,0),1)}
xthermometer14 t14_source t14 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vthermometer15 t15_source 0 {vdd*min(max(floor(fine/32)-15,0),1)}
xthermometer15 t15_source t15 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vthermometer16 t16_source 0 {vdd*min(max(floor(fine/32)-16,0),1)}
xthermometer16 t16_source t16 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vthermometer17 t17_source 0 {vdd*min(max(floor(fine/32)-17,0),1)}
xthermometer17 t17_source t17 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vthermometer18 t18_source 0 {vdd*min(max(floor(fine/32)-18,0),1)}
xthermometer18 t18_source t18 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vthermometer19 t19_source 0 {vdd*min(max(floor(fine/32)-19,0),1)}
xthermometer19 t19_source t19 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vthermometer20 t20_source 0 {vdd*min(max(floor(fine/32)-20,0),1)}
xthermometer20 t20_source t20 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vthermometer21 t21_source 0 {vdd*min(max(floor(fine/32)-21,0),1)}
xthermometer21 t21_source t21 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vthermometer22 t22_source 0 {vdd*min(max(floor(fine/32)-22,0),1)}
xthermometer22 t22_source t22 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vthermometer23 t23_source 0 {vdd*min(max(floor(fine/32)-23,0),1)}
xthermometer23 t23_source t23 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vthermometer24 t24_source 0 {vdd*min(max(floor(fine/32)-24,0),1)}
xthermometer24 t24_source t24 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vthermometer25 t25_source 0 {vdd*min(max(floor(fine/32)-25,0),1)}
xthermometer25 t25_source t25 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vthermometer26 t26_source 0 {vdd*min(max(floor(fine/32)-26,0),1)}
xthermometer26 t26_source t26 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vthermometer27 t27_source 0 {vdd*min(max(floor(fine/32)-27,0),1)}
xthermometer27 t27_source t27 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vthermometer28 t28_source 0 {vdd*min(max(floor(fine/32)-28,0),1)}
xthermometer28 t28_source t28 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vthermometer29 t29_source 0 {vdd*min(max(floor(fine/32)-29,0),1)}
xthermometer29 t29_source t29 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vthermometer30 t30_source 0 {vdd*min(max(floor(fine/32)-30,0),1)}
xthermometer30 t30_source t30 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vbinary0 b0_source 0 {vdd*(floor(fine/1)-2*floor(fine/2))}
xbinary0 b0_source b0 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vbinary1 b1_source 0 {vdd*(floor(fine/2)-2*floor(fine/4))}
xbinary1 b1_source b1 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vbinary2 b2_source 0 {vdd*(floor(fine/4)-2*floor(fine/8))}
xbinary2 b2_source b2 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vbinary3 b3_source 0 {vdd*(floor(fine/8)-2*floor(fine/16))}
xbinary3 b3_source b3 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vbinary4 b4_source 0 {vdd*(floor(fine/16)-2*floor(fine/32))}
xbinary4 b4_source b4 0 sky130_fd_pr__res_high_po_0p35 l=0.5

* OSCILLATOR
xbias vdd 0 vdd pbias nbias bias
xdco vdd 0 vdd pbias vring band0 band1 band2 band3 band4 r0p r0n r1p r1n r2p r2n r3p r3n dco_core
xdac vdd 0 vdd pbias t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 b0 b1 b2 b3 b4 vring fine_dac
cw_vring vring 0 5f
cw_pbias pbias 0 10f
xnbias_load vdd nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BUFFERS
* The output copy drives the 100 fF root-buffer load; the divider copy drives its prescaler.
xoutput vdd 0 vdd r0p r0n clk_out d2s_buffer
cload clk_out 0 100f
cw_clk_out clk_out 0 5f
xdivider_copy vdd 0 vdd r2p r2n div_in d2s_buffer
cw_div_in div_in 0 4f
xprescaler vdd 0 vdd div_in prescaled tspc_div2
cw_prescaled prescaled 0 3f

.control
set num_threads=1
save v(r0p) v(r0n) v(clk_out)
set target = 800e6

* Every run starts from the operating point at its codes and is timed only after 50 ns. A run
* at a code held for the search times two periods on the ring nodes, and a run at a fine code
* for 800 MHz times four periods of clk_out. Time steps are 25 ps, 50 a period at 800 MHz.

* BAND ENDS
* Bands 0 and 31 at fine code 512 bound the search. If band 0 is already below 800 MHz or band
* 31 still above it, that band alone is tried on its fine range.
foreach band_end 0 31
  alterparam band = $band_end
  alterparam fine = 512
  reset
  if $band_end = 0
    tran 25p 56n
  else
    tran 25p 66n
  end
  meas tran cross_first when v(r0p)=v(r0n) rise=1 from=50n
  meas tran cross_last when v(r0p)=v(r0n) rise=3 from=50n
  let frequency = 2 / (cross_last - cross_first)
  echo "band $band_end, fine code 512: $&frequency Hz"
  if $band_end = 0
    set fast_band = 0
    set fast_frequency = "$&frequency"
  else
    set slow_band = 31
    set slow_frequency = "$&frequency"
  end
  destroy all
end

* BAND SEARCH
* A larger band code adds bank capacitance, so the period grows about linearly with the code.
* The band between the two nearest timed bands is interpolated on the period until two
* adjacent bands straddle 800 MHz at fine code 512.
set first_band = -1
set second_band = -1
if $fast_frequency le $target
  set first_band = 0
  set first_frequency = $fast_frequency
end
if $slow_frequency ge $target
  set first_band = 31
  set first_frequency = $slow_frequency
end
if $first_band < 0
  let gap = $slow_band - $fast_band
  let tries = 0
  while gap > 1
    if tries ge 12
      echo "Error: the band search did not converge between bands $fast_band and $slow_band"
      break
    end
    let tries = tries + 1
    let guess = $fast_band + floor(gap * (1 / $target - 1 / $fast_frequency) / (1 / $slow_frequency - 1 / $fast_frequency) + 0.5)
    if guess le $fast_band
      let guess = $fast_band + 1
    end
    if guess ge $slow_band
      let guess = $slow_band - 1
    end
    let stop = 50n + 3.5 / $slow_frequency
    set guess = "$&guess"
    set stop = "$&stop"
    alterparam band = $guess
    alterparam fine = 512
    reset
    tran 25p $stop
    meas tran cross_first when v(r0p)=v(r0n) rise=1 from=50n
    meas tran cross_last when v(r0p)=v(r0n) rise=3 from=50n
    let frequency = 2 / (cross_last - cross_first)
    echo "band $guess, fine code 512: $&frequency Hz"
    if frequency gt $target
      set fast_band = $guess
      set fast_frequency = "$&frequency"
    else
      set slow_band = $guess
      set slow_frequency = "$&frequency"
    end
    destroy all
    let gap = $slow_band - $fast_band
  end
  set first_band = $fast_band
  set first_frequency = $fast_frequency
  set second_band = $slow_band
  set second_frequency = $slow_frequency
  if abs($slow_frequency - $target) lt abs($fast_frequency - $target)
    set first_band = $slow_band
    set first_frequency = $slow_frequency
    set second_band = $fast_band
    set second_frequency = $fast_frequency
  end
end

* FINE RANGE
* The end of the fine range on the side of 800 MHz must pass it, in the band nearer 800 MHz or
* else in the other. A ring that reaches 800 MHz in neither stops the bench without figures.
set reach = 0
set attempt = 1
while $attempt le 2
  set try_band = $first_band
  set try_frequency = $first_frequency
  if $attempt = 2
    set try_band = $second_band
    set try_frequency = $second_frequency
  end
  if $reach = 0
    if $try_band ge 0
      set end_code = 0
      if $try_frequency lt $target
        set end_code = 1023
      end
      let stop = 50n + 3.5 / (0.85 * $try_frequency)
      set stop = "$&stop"
      alterparam band = $try_band
      alterparam fine = $end_code
      reset
      tran 25p $stop
      meas tran cross_first when v(r0p)=v(r0n) rise=1 from=50n
      meas tran cross_last when v(r0p)=v(r0n) rise=3 from=50n
      let frequency = 2 / (cross_last - cross_first)
      echo "band $try_band, fine code $end_code: $&frequency Hz"
      if (frequency - $target) * ($try_frequency - $target) le 0
        set reach = 1
        set band_code = $try_band
        set near_code = 512
        set near_frequency = $try_frequency
        set far_code = $end_code
        set far_frequency = "$&frequency"
      end
      destroy all
    end
  end
  let attempt = $attempt + 1
  set attempt = "$&attempt"
end
if $reach = 0
  echo "Error: 800 MHz is out of reach: no band passes it within the fine range"
end

* FINE CODE
* The code for 800 MHz is interpolated between the ends of the bracket, and once more with the
* run at that code if it missed by 0.1 % or more. The nearer run gives the figures.
if $reach = 1
  set best_error = 1e12
  set pass = 1
  while $pass le 2
    let code = floor($near_code + ($target - $near_frequency) * ($far_code - $near_code) / ($far_frequency - $near_frequency) + 0.5)
    set fine_code = "$&code"
    alterparam band = $band_code
    alterparam fine = $fine_code
    reset
    tran 25p 58n
    let level_half = @vsupply[dc] / 2
    meas tran rise_first when v(clk_out)=level_half rise=1 from=50n
    meas tran rise_last when v(clk_out)=level_half rise=5 from=50n
    let high = 0
    let index = 1
    while index le 4
      meas tran rise_at when v(clk_out)=level_half rise=$&index from=50n
      meas tran fall_at when v(clk_out)=level_half fall=1 from=$&rise_at
      let high = high + fall_at - rise_at
      let index = index + 1
    end
    let frequency = 4 / (rise_last - rise_first)
    let duty = 100 * high / (rise_last - rise_first)
    echo "band $band_code, fine code $fine_code: $&frequency Hz, duty $&duty %"
    if abs(frequency - $target) lt $best_error
      let error = abs(frequency - $target)
      set best_error = "$&error"
      set best_code = $fine_code
      set best_frequency = "$&frequency"
      set best_duty = "$&duty"
    end
    if (frequency - $target) * ($near_frequency - $target) gt 0
      set near_code = $fine_code
      set near_frequency = "$&frequency"
    else
      set far_code = $fine_code
      set far_frequency = "$&frequency"
    end
    let pass = $pass + 1
    set pass = "$&pass"
    if $best_error lt 0.001 * $target
      set pass = 3
    end
    destroy all
  end

* FIGURES
* benches/duty_codes.py runs this search at the nominal corners and keeps the band, the fine
* code and the slope of the last bracket as the start codes of the duty bench.
  let duty_pct = $best_duty
  let frequency_mhz = $best_frequency / 1e6
  let band_used = $band_code
  let fine_used = $best_code
  let fine_gain_mhz = ($far_frequency - $near_frequency) / ($far_code - $near_code) / 1e6
  print duty_pct frequency_mhz band_used fine_used fine_gain_mhz
end
.endc
.end
