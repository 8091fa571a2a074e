* phase lag of the loop by pole and device, and the capacitance of each node by its
* loads, at the corner's own 20 MHz bias and at the top of the sweep
.include $ROOT/sizing/params.spice
.include $ROOT/bench/qosc/held_nodes.inc

* a capacitor on each pole of gm1 and gm2, for the lag's sensitivity to the node's
* capacitance
Cgm1sa xdut.xgm1.sa 0 1e-21
Cgm1sb xdut.xgm1.sb 0 1e-21
Cgm1fa xdut.xgm1.fa 0 1e-21
Cgm1fb xdut.xgm1.fb 0 1e-21
Cgm1x xdut.xgm1.x 0 1e-21
Cgm1y1 xdut.xgm1.y1 0 1e-21
Cgm1y2 xdut.xgm1.y2 0 1e-21
Cgm2sa xdut.xgm2.sa 0 1e-21
Cgm2sb xdut.xgm2.sb 0 1e-21
Cgm2fa xdut.xgm2.fa 0 1e-21
Cgm2fb xdut.xgm2.fb 0 1e-21
Cgm2x xdut.xgm2.x 0 1e-21
Cgm2y1 xdut.xgm2.y1 0 1e-21
Cgm2y2 xdut.xgm2.y2 0 1e-21

* a copy of each load of the two nodes on the loop's own bias lines, each on its own
* source, with the copy of gm1's input also giving the lone transconductor's lag.
* The 0.44 V below is only a start, because every copy's source and Vref are moved
* to the loop's own VCM at each point
Vref ref 0 dc 0.44
Vlinp linp 0 dc 0.44 ac 0
Vloinp loinp 0 dc 0.44
Xlinp vdd 0 linp ref loinp xdut.vbp xdut.vcp xdut.vcn ib ota
Vlinn linn 0 dc 0.44 ac 0
Vloinn loinn 0 dc 0.44
Xlinn vdd 0 ref linn loinn xdut.vbp xdut.vcp xdut.vcn ib ota
Vlout lout 0 dc 0.44 ac 0
Xlout vdd 0 ref ref lout xdut.vbp xdut.vcp xdut.vcn ib ota
Vlgm3 lgm3 0 dc 0.44 ac 0
Xlgm3 vdd 0 lgm3 ref lgm3 xdut.vbp xdut.vcp xdut.vcn ib ota_unit
Vlgm4 lgm4 0 dc 0.44 ac 0
Xlgm4 vdd 0 ref lgm4 lgm4 xdut.vbp xdut.vcp xdut.vcn ib ota_unit
Vllim llim 0 dc 0.44 ac 0
Xllim vdd 0 en xdut.vbp xdut.vhi xdut.vlo llim limiter
Vlhold lhold 0 dc 0.44 ac 0
Xlhold lhold en vdd vdd sky130_fd_pr__pfet_01v8_lvt L={hold_l} W={hold_w} nf={hold_nf} ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Vlc1 lc1 0 dc 0.44 ac 0
Xlc1 lc1 0 sky130_fd_pr__cap_mim_m3_1 W={c1_cap_w} L={c1_cap_l} MF=1 m=1
Vlc2 lc2 0 dc 0.44 ac 0
Xlc2 lc2 0 sky130_fd_pr__cap_mim_m3_1 W={c2_cap_w} L={c2_cap_l} MF=1 m=1
Vcload cload_node 0 {cload}
Vexponent exponent_node 0 {tune_exponent}

.control
setcs bench_root = $ROOT
op
let value = v(exponent_node)
set exponent = $&value
let value = v(cload_node) * 1e15
set cload_ff = $&value
set pfets = ( xt1 xa1 xa2 xt2 xb1 xb2 xm1 xq1 xm2 xq2 )
set nfets = ( xc1 xs1 xc2 xs2 )
set sources = ( vlinp vlinn vlout vlgm3 vlgm4 vllim vlhold vlc1 vlc2 )
set poles = ( gm1sa gm1sb gm1fa gm1fb gm1x gm1y1 gm1y2 gm2sa gm2sb gm2fa gm2fb gm2x gm2y1 gm2y2 )

* size of the hold copy as the simulator reads it
set d = @m.xlhold.msky130_fd_pr__pfet_01v8_lvt
let copy_w = {$d}[w] * 1e6
let copy_l = {$d}[l] * 1e6
let copy_nf = {$d}[nf]
echo "lag: hold copy at W $&copy_w um, L $&copy_l um, nf $&copy_nf"

* the corner's own 20 MHz bias: secant steps on the small-signal loop frequency,
* the first scaled by the tuning law
set current = $sweep_mid
set lag_trimmed = 0
set step = 0
while $step lt 8
  let step = $step + 1
  set step = $&step
  alter ibias = $current
  set frequency = 20e6
  set passes = ( 1 2 3 )
  source $ROOT/bench/qosc/loop_passes.inc
  let value = loop_mhz
  set mhz = $&value
  echo "lag: trim step $step at ibias $current A, $mhz MHz"
  let error = abs($mhz / 20 - 1)
  if error le 0.001
    set lag_trimmed = 1
    break
  end
  if $step = 1
    let value = $current * (20 / $mhz) ^ $exponent
  else
    let value = $current + (20 - $mhz) * ($current - $current_before) / ($mhz - $mhz_before)
  end
  set current_before = $current
  set mhz_before = $mhz
  set current = $&value
end
if $lag_trimmed = 0
  echo "error: lag: no bias within 0.1 % of 20 MHz in eight steps, so no figure"
  quit
end

foreach current $current $sweep_high
  alter ibias = $current
  op
  let value = v(xdut.vcm)
  set vcm = $&value
  alter vref dc = $vcm
  alter vloinp dc = $vcm
  alter vloinn dc = $vcm
  foreach source $sources
    alter {$source} dc = $vcm
  end
  set admittance_level_i = $vcm
  set admittance_level_q = $vcm
  op
  let value = $current * 1e6
  echo "lag: point at ibias $&value uA"
  echo "lag_ibias_ua = $&value"
  let value = v(ref) * 1000
  echo "lag_vcm_mv = $&value"

  * margins from triode of every device of gm1 and gm2
  let triode_least = 1e9
  foreach ota 1 2
    foreach device $pfets
      let margin = (abs(@m.xdut.xgm{$ota}.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xgm{$ota}.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
      let value = margin
      echo "triode_gm{$ota}_{$device} = $&value"
      if margin lt triode_least
        let triode_least = margin
        set triode_device = "gm$ota $device"
      end
    end
    foreach device $nfets
      let margin = (abs(@m.xdut.xgm{$ota}.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xgm{$ota}.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
      let value = margin
      echo "triode_gm{$ota}_{$device} = $&value"
      if margin lt triode_least
        let triode_least = margin
        set triode_device = "gm$ota $device"
      end
    end
  end
  let value = triode_least
  echo "triode_least_mv = $&value"
  echo "lag: least margin from triode in $triode_device"

  * capacitance of each device terminal on a pole, from the operating point: the
  * intrinsic diagonal with the overlaps and the junctions; a pair device's source
  * and body move together
  set capplot = $curplot
  foreach ota 1 2
    foreach device $pfets
      set d = @m.xdut.xgm{$ota}.{$device}.msky130_fd_pr__pfet_01v8_lvt
      let cg_gm{$ota}{$device} = {$d}[cgg] + {$d}[cgdo] + {$d}[cgso] + {$d}[cgbo]
      let cd_gm{$ota}{$device} = {$d}[cdd] + {$d}[cgdo] + {$d}[capbd]
      let cs_gm{$ota}{$device} = {$d}[css] + {$d}[cgso] + {$d}[capbs]
      let ct_gm{$ota}{$device} = {$d}[css] + {$d}[cbb] + {$d}[csb] + {$d}[cbs] + {$d}[cgso] + {$d}[cgbo] + {$d}[capbd]
    end
    foreach device $nfets
      set d = @m.xdut.xgm{$ota}.{$device}.msky130_fd_pr__nfet_01v8_lvt
      let cd_gm{$ota}{$device} = {$d}[cdd] + {$d}[cgdo] + {$d}[capbd]
      let cs_gm{$ota}{$device} = {$d}[css] + {$d}[cgso] + {$d}[capbs]
    end
    let cap_gm{$ota}sa = cd_gm{$ota}xt1 + ct_gm{$ota}xa1 + ct_gm{$ota}xa2
    let cap_gm{$ota}sb = cd_gm{$ota}xt2 + ct_gm{$ota}xb1 + ct_gm{$ota}xb2
    let cap_gm{$ota}fa = cd_gm{$ota}xa1 + cd_gm{$ota}xb1 + cs_gm{$ota}xc1 + cd_gm{$ota}xs1
    let cap_gm{$ota}fb = cd_gm{$ota}xa2 + cd_gm{$ota}xb2 + cs_gm{$ota}xc2 + cd_gm{$ota}xs2
    let cap_gm{$ota}x = cg_gm{$ota}xm1 + cg_gm{$ota}xm2 + cd_gm{$ota}xq1 + cd_gm{$ota}xc1
    let cap_gm{$ota}y1 = cd_gm{$ota}xm1 + cs_gm{$ota}xq1
    let cap_gm{$ota}y2 = cd_gm{$ota}xm2 + cs_gm{$ota}xq2
  end

  * each transconductor at 10 kHz, against which its lag is taken
  set frequency = 10e3
  source $ROOT/bench/qosc/admittance.inc
  set low_gqi = $gqi
  set low_bqi = $bqi
  set low_giq = $giq
  set low_biq = $biq
  alter vlinp acmag = 1
  ac lin 1 $frequency $frequency
  let value = real(i(vloinp))
  set low_glone = $&value
  let value = imag(i(vloinp))
  set low_blone = $&value
  alter vlinp acmag = 0

  * the loop's pole, then the admittances once more at its frequency
  set frequency = 20e6
  set passes = ( 1 2 3 4 )
  source $ROOT/bench/qosc/loop_passes.inc
  let value = loop_lag_deg
  set lag_loop = $&value
  let value = loop_mhz
  set loop_mhz = $&value
  let value = -ph(($gqi + j($bqi)) / ($low_gqi + j($low_bqi))) * 180 / pi
  set lag_gm1 = $&value
  let value = -ph(($giq + j($biq)) / ($low_giq + j($low_biq))) * 180 / pi
  set lag_gm2 = $&value
  let value = ci * 1e15
  set cap_i = $&value
  let value = cq * 1e15
  set cap_q = $&value
  let value = omega
  set omega_now = $&value

  * the lone transconductor on the same bias lines, and its pole fz
  alter vlinp acmag = 1
  ac lin 1 $frequency $frequency
  let value = -ph((real(i(vloinp)) + j(imag(i(vloinp)))) / ($low_glone + j($low_blone))) * 180 / pi
  set lag_lone = $&value
  let value = $frequency / tan($lag_lone * pi / 180) / 1e6
  set fz_lone = $&value
  alter vlinp acmag = 0

  * each load's admittance, all copies driven at once
  foreach source $sources
    alter {$source} acmag = 1
  end
  ac lin 1 $frequency $frequency
  foreach source $sources
    let value = imag(-i({$source})) / $omega_now * 1e15
    set cap_{$source} = $&value
    alter {$source} acmag = 0
  end

  * each pole's share of the lag: its capacitance times the lag's sensitivity to
  * 2 fF more on it
  foreach pole $poles
    alter c{$pole} = 2e-15
    source $ROOT/bench/qosc/admittance.inc
    let value = -ph(-(($giq + j($biq)) * ($gqi + j($bqi)))) * 180 / pi
    set lag_more = $&value
    setplot $capplot
    let sens_{$pole} = ($lag_more - $lag_loop) / 2e-15
    let value = cap_{$pole} * 1e15
    echo "node_cap_{$pole} = $&value"
    let value = -cap_{$pole}
    set cut = $&value
    let value = cap_{$pole} * sens_{$pole}
    echo "node_lag_{$pole} = $&value"
    set node_lag_{$pole} = $&value

    * the same share a second way: the lag lost when the node's capacitance is
    * cancelled by a negative capacitor
    alter c{$pole} = $cut
    source $ROOT/bench/qosc/admittance.inc
    let value = $lag_loop + ph(-(($giq + j($biq)) * ($gqi + j($bqi)))) * 180 / pi
    echo "node_cut_{$pole} = $&value"
    alter c{$pole} = 1e-21
  end

  * each device's share: its capacitance on each pole times that pole's sensitivity
  setplot $capplot
  foreach ota 1 2
    let dev_xt1 = cd_gm{$ota}xt1 * sens_gm{$ota}sa
    let dev_xt2 = cd_gm{$ota}xt2 * sens_gm{$ota}sb
    let dev_xa1 = ct_gm{$ota}xa1 * sens_gm{$ota}sa + cd_gm{$ota}xa1 * sens_gm{$ota}fa
    let dev_xa2 = ct_gm{$ota}xa2 * sens_gm{$ota}sa + cd_gm{$ota}xa2 * sens_gm{$ota}fb
    let dev_xb1 = ct_gm{$ota}xb1 * sens_gm{$ota}sb + cd_gm{$ota}xb1 * sens_gm{$ota}fa
    let dev_xb2 = ct_gm{$ota}xb2 * sens_gm{$ota}sb + cd_gm{$ota}xb2 * sens_gm{$ota}fb
    let dev_xm1 = cg_gm{$ota}xm1 * sens_gm{$ota}x + cd_gm{$ota}xm1 * sens_gm{$ota}y1
    let dev_xm2 = cg_gm{$ota}xm2 * sens_gm{$ota}x + cd_gm{$ota}xm2 * sens_gm{$ota}y2
    let dev_xq1 = cd_gm{$ota}xq1 * sens_gm{$ota}x + cs_gm{$ota}xq1 * sens_gm{$ota}y1
    let dev_xq2 = cs_gm{$ota}xq2 * sens_gm{$ota}y2
    let dev_xc1 = cd_gm{$ota}xc1 * sens_gm{$ota}x + cs_gm{$ota}xc1 * sens_gm{$ota}fa
    let dev_xc2 = cs_gm{$ota}xc2 * sens_gm{$ota}fb
    let dev_xs1 = cd_gm{$ota}xs1 * sens_gm{$ota}fa
    let dev_xs2 = cd_gm{$ota}xs2 * sens_gm{$ota}fb
    foreach device $pfets $nfets
      let value = dev_{$device}
      echo "device_lag_gm{$ota}_{$device} = $&value"
    end
  end

  * figures
  echo "lag_loop_mhz = $loop_mhz"
  echo "lag_deg = $lag_loop"
  echo "lag_gm1_deg = $lag_gm1"
  echo "lag_gm2_deg = $lag_gm2"
  echo "lag_lone_deg = $lag_lone"
  echo "fz_lone_mhz = $fz_lone"
  let value = 2 * atan($loop_mhz / $fz_lone) * 180 / pi
  echo "lag_predicted_deg = $&value"
  let value = $node_lag_gm1sa + $node_lag_gm1sb + $node_lag_gm2sa + $node_lag_gm2sb
  echo "lag_tails_deg = $&value"
  set lag_tails = $&value
  let value = $node_lag_gm1fa + $node_lag_gm1fb + $node_lag_gm2fa + $node_lag_gm2fb
  echo "lag_folding_deg = $&value"
  set lag_folding = $&value
  let value = $node_lag_gm1x + $node_lag_gm1y1 + $node_lag_gm2x + $node_lag_gm2y1
  echo "lag_mirror_deg = $&value"
  set lag_mirror = $&value
  let value = $node_lag_gm1y2 + $node_lag_gm2y2
  echo "lag_output_deg = $&value"
  let value = $lag_loop - $lag_tails - $lag_folding - $lag_mirror - value
  echo "lag_rest_deg = $&value"

  echo "cap_i_ff = $cap_i"
  echo "cap_i_mim_ff = $cap_vlc2"
  echo "cap_i_limiter_ff = $cap_vllim"
  echo "cap_i_gm1_ff = $cap_vlinp"
  echo "cap_i_gm2_ff = $cap_vlout"
  let value = 3 * $cap_vlgm3
  echo "cap_i_gm3_ff = $&value"
  let value = 2 * $cap_vlgm4
  echo "cap_i_gm4_ff = $&value"
  echo "cap_i_hold_ff = $cap_vlhold"
  echo "cap_i_load_ff = $cload_ff"
  let value = $cap_vlc2 + $cap_vllim + $cap_vlinp + $cap_vlout + 3 * $cap_vlgm3 + 2 * $cap_vlgm4 + $cap_vlhold + $cload_ff
  echo "cap_i_parts_ff = $&value"
  echo "cap_q_ff = $cap_q"
  echo "cap_q_mim_ff = $cap_vlc1"
  echo "cap_q_gm1_ff = $cap_vlout"
  echo "cap_q_gm2_ff = $cap_vlinn"
  echo "cap_q_hold_ff = $cap_vlhold"
  echo "cap_q_load_ff = $cload_ff"
  let value = $cap_vlc1 + $cap_vlout + $cap_vlinn + $cap_vlhold + $cload_ff
  echo "cap_q_parts_ff = $&value"
end
.endc
.end
