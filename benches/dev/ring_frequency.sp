ring frequency at both band ends over temperature and supply
.lib dac_corners.lib tt
.include ../../analog/bias.spice
.include ../../analog/dco_core.spice
.include ../../analog/fine_dac.spice
.include ../../analog/d2s_buffer.spice
.include ../../analog/tspc_div2.spice
.param supply=1.8 band=0 fine=1023
.options method=trap

* CORNER
* Pick the section of dac_corners.lib for the process and passives, and list the temperatures
* and supplies in the loops below. Run from this folder with SPICE_USERINIT_DIR pointing at
* spiceinit. Each run starts from the operating point with stage 0 pushed apart.

* SUPPLY
vsupply vdd 0 {supply}
.ic v(r0p)=1.2 v(r0n)=0.2

* CODE LINES
vband0 band0 0 {supply*(floor(band/1)-2*floor(band/2))}
vband1 band1 0 {supply*(floor(band/2)-2*floor(band/4))}
vband2 band2 0 {supply*(floor(band/4)-2*floor(band/8))}
vband3 band3 0 {supply*(floor(band/8)-2*floor(band/16))}
vband4 band4 0 {supply*(floor(band/16)-2*floor(band/32))}
vt0 t0 0 {supply*min(max(floor(fine/32)-0,0),1)}
vt1 t1 0 {supply*min(max(floor(fine/32)-1,0),1)}
vt2 t2 0 {supply*min(max(floor(fine/32)-2,0),1)}
vt3 t3 0 {supply*min(max(floor(fine/32)-3,0),1)}
vt4 t4 0 {supply*min(max(floor(fine/32)-4,0),1)}
vt5 t5 0 {supply*min(max(floor(fine/32)-5,0),1)}
vt6 t6 0 {supply*min(max(floor(fine/32)-6,0),1)}
vt7 t7 0 {supply*min(max(floor(fine/32)-7,0),1)}
vt8 t8 0 {supply*min(max(floor(fine/32)-8,0),1)}
vt9 t9 0 {supply*min(max(floor(fine/32)-9,0),1)}
vt10 t10 0 {supply*min(max(floor(fine/32)-10,0),1)}
vt11 t11 0 {supply*min(max(floor(fine/32)-11,0),1)}
vt12 t12 0 {supply*min(max(floor(fine/32)-12,0),1)}
vt13 t13 0 {supply*min(max(floor(fine/32)-13,0),1)}
vt14 t14 0 {supply*min(max(floor(fine/32)-14,0),1)}
vt15 t15 0 {supply*min(max(floor(fine/32)-15,0),1)}
vt16 t16 0 {supply*min(max(floor(fine/32)-16,0),1)}
vt17 t17 0 {supply*min(max(floor(fine/32)-17,0),1)}
vt18 t18 0 {supply*min(max(floor(fine/32)-18,0),1)}
vt19 t19 0 {supply*min(max(floor(fine/32)-19,0),1)}
vt20 t20 0 {supply*min(max(floor(fine/32)-20,0),1)}
vt21 t21 0 {supply*min(max(floor(fine/32)-21,0),1)}
vt22 t22 0 {supply*min(max(floor(fine/32)-22,0),1)}
vt23 t23 0 {supply*min(max(floor(fine/32)-23,0),1)}
vt24 t24 0 {supply*min(max(floor(fine/32)-24,0),1)}
vt25 t25 0 {supply*min(max(floor(fine/32)-25,0),1)}
vt26 t26 0 {supply*min(max(floor(fine/32)-26,0),1)}
vt27 t27 0 {supply*min(max(floor(fine/32)-27,0),1)}
vt28 t28 0 {supply*min(max(floor(fine/32)-28,0),1)}
vt29 t29 0 {supply*min(max(floor(fine/32)-29,0),1)}
vt30 t30 0 {supply*min(max(floor(fine/32)-30,0),1)}
vb0 b0 0 {supply*(floor(fine/1)-2*floor(fine/2))}
vb1 b1 0 {supply*(floor(fine/2)-2*floor(fine/4))}
vb2 b2 0 {supply*(floor(fine/4)-2*floor(fine/8))}
vb3 b3 0 {supply*(floor(fine/8)-2*floor(fine/16))}
vb4 b4 0 {supply*(floor(fine/16)-2*floor(fine/32))}

* OSCILLATOR
xbias vdd 0 vdd pbias nbias bias
xdco vdd 0 vdd pbias vring band0 band1 band2 band3 band4 r0p r0n r1p r1n r2p r2n r3p r3n dco_core
xdac vdd 0 vdd pbias t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20
+ t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 b0 b1 b2 b3 b4 vring fine_dac
cw_vring vring 0 5f
cw_pbias pbias 0 10f

* BUFFERS
xoutput vdd 0 vdd r0p r0n clk_out d2s_buffer
cload clk_out 0 105f
xdivider_copy vdd 0 vdd r2p r2n div_in d2s_buffer
cw_div_in div_in 0 4f
xprescaler vdd 0 vdd div_in prescaled tspc_div2
cw_prescaled prescaled 0 3f

.control
set num_threads=1

* BAND 0 AT FINE 1023 AND BAND 31 AT FINE 0
* The library section sets .temp again on every reset, so the temperature follows the reset.
* A failed meas keeps its old value, so both crossings are cleared first and a ring that stops
* prints an infinite frequency. A saturation margin is VDS less VDSAT, averaged over the window.
foreach temperature -40 27 125
  foreach level 1.71 1.8 1.89
    alterparam supply = $level
    foreach band 0 31
      if $band = 0
        alterparam band = 0
        alterparam fine = 1023
      else
        alterparam band = 31
        alterparam fine = 0
      end
      reset
      option temp=$temperature
      save v(r0p) v(r0n) v(vring) @m.xdco.xheader.msky130_fd_pr__pfet_01v8[vds] @m.xdco.xheader.msky130_fd_pr__pfet_01v8[vdsat] @m.xdco.xheader_diode.msky130_fd_pr__pfet_01v8[vds] @m.xdco.xheader_diode.msky130_fd_pr__pfet_01v8[vdsat] @m.xdco.xheader_sink.msky130_fd_pr__nfet_01v8[vds] @m.xdco.xheader_sink.msky130_fd_pr__nfet_01v8[vdsat] @m.xdco.xheader_unit.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdco.xheader_unit.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdac.xreference.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdac.xreference.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdco.xbank_low_unit.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdco.xbank_low_unit.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xbias.xsink_pbias.msky130_fd_pr__nfet_01v8[vds] @m.xbias.xsink_pbias.msky130_fd_pr__nfet_01v8[vdsat] @m.xbias.xctat_follow.msky130_fd_pr__nfet_01v8[vds] @m.xbias.xctat_follow.msky130_fd_pr__nfet_01v8[vdsat]
      tran 20p 50n 0 20p
      let cross_first = 0
      let cross_last = 0
      meas tran cross_first when v(r0p)=v(r0n) rise=1 from=30n
      meas tran cross_last when v(r0p)=v(r0n) rise=4 from=30n
      meas tran vring_level avg v(vring) from=30n to=50n
      meas tran vds_header avg @m.xdco.xheader.msky130_fd_pr__pfet_01v8[vds] from=30n to=50n
      meas tran vdsat_header avg @m.xdco.xheader.msky130_fd_pr__pfet_01v8[vdsat] from=30n to=50n
      let margin_header = abs(vds_header) - abs(vdsat_header)
      meas tran vds_diode avg @m.xdco.xheader_diode.msky130_fd_pr__pfet_01v8[vds] from=30n to=50n
      meas tran vdsat_diode avg @m.xdco.xheader_diode.msky130_fd_pr__pfet_01v8[vdsat] from=30n to=50n
      let margin_diode = abs(vds_diode) - abs(vdsat_diode)
      meas tran vds_sink avg @m.xdco.xheader_sink.msky130_fd_pr__nfet_01v8[vds] from=30n to=50n
      meas tran vdsat_sink avg @m.xdco.xheader_sink.msky130_fd_pr__nfet_01v8[vdsat] from=30n to=50n
      let margin_sink = abs(vds_sink) - abs(vdsat_sink)
      meas tran vds_unit avg @m.xdco.xheader_unit.msky130_fd_pr__pfet_01v8_lvt[vds] from=30n to=50n
      meas tran vdsat_unit avg @m.xdco.xheader_unit.msky130_fd_pr__pfet_01v8_lvt[vdsat] from=30n to=50n
      let margin_unit = abs(vds_unit) - abs(vdsat_unit)
      meas tran vds_reference avg @m.xdac.xreference.msky130_fd_pr__pfet_01v8_lvt[vds] from=30n to=50n
      meas tran vdsat_reference avg @m.xdac.xreference.msky130_fd_pr__pfet_01v8_lvt[vdsat] from=30n to=50n
      let margin_reference = abs(vds_reference) - abs(vdsat_reference)
      meas tran vds_bank_low avg @m.xdco.xbank_low_unit.msky130_fd_pr__pfet_01v8_lvt[vds] from=30n to=50n
      meas tran vdsat_bank_low avg @m.xdco.xbank_low_unit.msky130_fd_pr__pfet_01v8_lvt[vdsat] from=30n to=50n
      let margin_bank_low = abs(vds_bank_low) - abs(vdsat_bank_low)
      meas tran vds_pbias_sink avg @m.xbias.xsink_pbias.msky130_fd_pr__nfet_01v8[vds] from=30n to=50n
      meas tran vdsat_pbias_sink avg @m.xbias.xsink_pbias.msky130_fd_pr__nfet_01v8[vdsat] from=30n to=50n
      let margin_pbias_sink = abs(vds_pbias_sink) - abs(vdsat_pbias_sink)
      meas tran vds_follower avg @m.xbias.xctat_follow.msky130_fd_pr__nfet_01v8[vds] from=30n to=50n
      meas tran vdsat_follower avg @m.xbias.xctat_follow.msky130_fd_pr__nfet_01v8[vdsat] from=30n to=50n
      let margin_follower = abs(vds_follower) - abs(vdsat_follower)
      let frequency_mhz = 3e-6 / (cross_last - cross_first)
      echo "frequency $temperature C $level V band $band: $&frequency_mhz MHz, vring $&vring_level V"
      echo "margin $temperature C $level V band $band: header=$&margin_header diode=$&margin_diode sink=$&margin_sink unit=$&margin_unit reference=$&margin_reference bank_low=$&margin_bank_low pbias_sink=$&margin_pbias_sink follower=$&margin_follower"
    end
  end
end
.endc
.end
