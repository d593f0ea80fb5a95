* lawtune_bias bench: the DAC reference in range L (slice tied low) and vcm at 1.7, 1.8 and 1.9 V
.param vsup=1.8
.temp 27
.param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/sky130_fd_pr__model__res.model.spice
.include ../../ip/lawtune_bias.spice

* supply steps 1.7, 1.8, 1.9 V, 5 us each; the ss and ff runs replace vsup only
vvdd vdd 0 pwl(0 0 0.1u 1.7 5u 1.7 5.1u 1.8 10u 1.8 10.1u 1.9 15u 1.9)
ibias vdd ibias 10u

* load: the DAC input diode
xbias ibias ibdac 0 vcm vdd 0 lawtune_bias
vsense_dac ibdac dac_load 0
xdac_load dac_load dac_load 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvcm_load vcm_drain vcm 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vvcm_drain vcm_drain 0 0.6

* compliance copy: ibdac held at vdd - 1.0 V
ibias_copy vdd ibias_copy 10u
xbias_copy ibias_copy ibdac_copy 0 vcm_copy vdd 0 lawtune_bias
vcompliance ibdac_copy low_end 0
ecompliance supply_copy 0 vdd 0 1
vdrop supply_copy low_end 1.0

.control
set num_threads=1
save vcm dac_load vdd vsense_dac#branch vcompliance#branch
echo corner = tt
tran 10n 15u 0 20n
foreach plateau 1 2 3
  if $plateau = 1
    set start = 4u
    set stop = 5u
  end
  if $plateau = 2
    set start = 9u
    set stop = 10u
  end
  if $plateau = 3
    set start = 14u
    set stop = 15u
  end
  meas tran supply avg v(vdd) from=$start to=$stop
  meas tran current_dac avg vsense_dac#branch from=$start to=$stop
  meas tran current_edge avg vcompliance#branch from=$start to=$stop
  meas tran load_dac avg v(dac_load) from=$start to=$stop
  meas tran vcm_value avg v(vcm) from=$start to=$stop
  let tag = 10*supply
  let ibdac_ua = 1e6*current_dac
  let ibdac_compliance_ua = 1e6*current_edge
  let vcm_v = vcm_value
  echo vdd_$&tag = $&supply
  echo ibdac_ua_$&tag = $&ibdac_ua
  echo ibdac_at_vdd_minus_1v_ua_$&tag = $&ibdac_compliance_ua
  echo dac_diode_v_$&tag = $&load_dac
  echo vcm_$&tag = $&vcm_v
end
.endc
.end
