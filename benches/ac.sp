* channel_filter AC response at one trim code
.include filter_tb.spice

.control
op
let vcm_v = v(vcm)
let cm_error_node1_mv = 1e3*((v(xdut.xcore.n1p)+v(xdut.xcore.n1n))/2 - v(vcm))
let cm_error_node2_mv = 1e3*((v(xdut.xcore.n2p)+v(xdut.xcore.n2n))/2 - v(vcm))
let cm_error_node3_mv = 1e3*((v(outp)+v(outn))/2 - v(vcm))
let supply_ua = -1e6*i(vdd)
print vcm_v cm_error_node1_mv cm_error_node2_mv cm_error_node3_mv supply_ua

* saturation margin, V_DS - V_DS,sat (PSP gives both as positive numbers for PMOS too)
set cells = ( xgin xt1 xg12 xg21 xg23 xg32 xt3 )
set devices = ( xt1.nsg13_lv_nmos xc1.nsg13_lv_nmos xc2.nsg13_lv_nmos xm1.nsg13_lv_nmos xm2.nsg13_lv_nmos xa.xm1.nsg13_lv_nmos xa.xm3.nsg13_lv_nmos xa.xm4.nsg13_lv_nmos xl1.nsg13_lv_pmos xl2.nsg13_lv_pmos xk1.nsg13_lv_pmos xk2.nsg13_lv_pmos )
let sat_margin_mv = 1e4
foreach cell $cells
  foreach device $devices
    let margin = 1e3*(@n.xdut.xcore.{$cell}.{$device}[vds] - @n.xdut.xcore.{$cell}.{$device}[vdss])
    if margin < sat_margin_mv
      let sat_margin_mv = margin
      set worst = {$cell}.{$device}
    end
  end
end
print sat_margin_mv
echo least saturation margin in $worst

ac dec 40 1k 10meg
let gain_db = db(v(outp)-v(outn))
wrdata ac.txt gain_db
.endc
.end
