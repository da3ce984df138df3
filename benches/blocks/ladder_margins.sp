Ladder saturation margins over the THD transient, schematic core with the extracted node capacitance
* Run: python3 -m geoladder.spice benches/blocks/ladder_margins.sp --top --corner fast_hot --temp -20 --vdd 1.08 --param code=8
* The lumped capacitors are the extracted core's node capacitance less the arrays of the schematic
* (build/extracted/ladder_core.spice at 59c3336). With them code 8 gives 0.969 MHz against 0.972 MHz
* extracted at fast_hot, -20 C, 1.08 V, and the THD agrees within 0.05 dB. Device probes need the
* schematic core, because the extracted one is flat.
.include ../filter_tb.spice
.param code=8 sine_volts=0.1 sine_hz=200k

* extracted node capacitance, lumped
Cg1p xdut.xcore.n1p 0 1.63p
Cg1n xdut.xcore.n1n 0 1.63p
Cc1 xdut.xcore.n1p xdut.xcore.n1n 1.09p
Cg2p xdut.xcore.n2p 0 1.30p
Cg2n xdut.xcore.n2n 0 1.30p
Cc2 xdut.xcore.n2p xdut.xcore.n2n 0.99p
Cg3p outp 0 1.33p
Cg3n outn 0 1.33p
Cc3 outp outn 1.08p

.control
set cells = ( xt1 xg12 xg21 xg23 xg32 xt3 )
set devices_n = ( xm1 xc1 xt1 )
set devices_p = ( xl1 xk1 )
save v(outp) v(outn)
foreach cell $cells
  foreach device $devices_n
    save @n.xdut.xcore.{$cell}.{$device}.nsg13_lv_nmos[vds] @n.xdut.xcore.{$cell}.{$device}.nsg13_lv_nmos[vdss]
  end
  foreach device $devices_p
    save @n.xdut.xcore.{$cell}.{$device}.nsg13_lv_pmos[vds] @n.xdut.xcore.{$cell}.{$device}.nsg13_lv_pmos[vdss]
  end
end
save @n.xdut.xcore.xgin.xm1.nsg13_lv_nmos[vds] @n.xdut.xcore.xgin.xm1.nsg13_lv_nmos[vdss]
tran 12.5n 40u 0 25n

* THD of the last period
let vout = v(outp) - v(outn)
fourier 200k vout

* least V_DS - V_DS,sat over the last period, in mV, one side of each cell
foreach cell $cells
  foreach device $devices_n
    let margin = 1e3*(@n.xdut.xcore.{$cell}.{$device}.nsg13_lv_nmos[vds] - @n.xdut.xcore.{$cell}.{$device}.nsg13_lv_nmos[vdss])
    meas tran {$cell}_{$device}_least_mv min margin from=35u to=40u
  end
  foreach device $devices_p
    let margin = 1e3*(@n.xdut.xcore.{$cell}.{$device}.nsg13_lv_pmos[vds] - @n.xdut.xcore.{$cell}.{$device}.nsg13_lv_pmos[vdss])
    meas tran {$cell}_{$device}_least_mv min margin from=35u to=40u
  end
end
let margin = 1e3*(@n.xdut.xcore.xgin.xm1.nsg13_lv_nmos[vds] - @n.xdut.xcore.xgin.xm1.nsg13_lv_nmos[vdss])
meas tran xgin_xm1_least_mv min margin from=35u to=40u
.endc
.end
