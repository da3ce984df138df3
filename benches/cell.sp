* Transconductor cell bench: gain and saturation margins of gm_cell and gm_input
* Figures are from the cells' schematics, included here, even when the core is extracted.
.include ../cells/gm_cell.spice
.include ../cells/gm_input.spice
.include ../cells/cmfb_amp.spice

.param code=16
.include trim_bits.spice

Vdd vdd 0 {vdd}
Vtrim0 trim0 0 {vdd*bit0}
Vtrim1 trim1 0 {vdd*bit1}
Vtrim2 trim2 0 {vdd*bit2}
Vtrim3 trim3 0 {vdd*bit3}
Vtrim4 trim4 0 {vdd*bit4}

* bias chain as in channel_filter
Xbias iref vdd 0 bias_gen
Xdac iref trim0 trim1 trim2 trim3 trim4 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd 0 trim_dac
Xvcm ib8 vcm vdd 0 vcm_gen
XB7 ib7 ib7 0 0 sg13_lv_nmos w=16u l=2u ng=2

* differential drive about vcm through 1 kOhm a side
Vsig sig 0 dc 0 ac 1
Ep srcp vcm sig 0 0.5
En srcn vcm sig 0 -0.5
Rinp srcp inp 1k
Rinn srcn inn 1k
Rcellp srcp cinp 1k
Rcelln srcn cinn 1k

* gm_input into node 1, read there by t1 and g21
* The reading cells' outputs are tied together, since only their inputs load the node and an open
* differential output would rail on the slightest imbalance.
Xgin inp inn n1p n1n ib1 vcm vdd 0 gm_input
Xt1 n1p n1n t1o t1o ib3 vcm vdd 0 gm_cell
Xg21 n1p n1n g21o g21o ib4 vcm vdd 0 gm_cell
C1 n1p n1n 17.6p
C1p n1p 0 2.1p
C1n n1n 0 2.1p

* gm_cell as g21 into node 2, read there by g12 and g32
Xcell cinp cinn n2p n2n ib2 vcm vdd 0 gm_cell
Xg12 n2p n2n g12o g12o ib5 vcm vdd 0 gm_cell
Xg32 n2p n2n g32o g32o ib6 vcm vdd 0 gm_cell
C2 n2p n2n 9.8p
C2p n2p 0 6.0p
C2n n2n 0 6.0p

.control
op
let vcm_v = v(vcm)
print vcm_v

* saturation margin, V_DS - V_DS,sat (PSP gives both as positive numbers for PMOS too)
set nmos_cell = ( xmb xt1 xt2 xt3 xt4 xt5 xt6 xt7 xt8 xt9 xr0 xq xsl xr2 xmd xm1 xm2 xc1 xc2 xa.xm1 xa.xm3 xa.xm4 )
set pmos_cell = ( xp0 xp2 xp1 xl1 xl2 xk1 xk2 xa.xm5 xa.xm6 )
set nmos_input = ( xmb xt1 xt2 xt3 xt4 xt5 xt6 xt7 xt8 xt9 xt10 xt11 xr0 xq xsl xm1 xm2 xa.xm1 xa.xm3 xa.xm4 )
set pmos_input = ( xp0 xl1 xl2 xk1 xk2 xa.xm5 xa.xm6 )
set nmos_vcm = ( xn0 xn1 xhi xf xn6 xr xn2 xn3 xn4 xn5 )
set pmos_vcm = ( xp0 xp1 xp2 xp3 xp4 xp5 )
set loads = ( xl1 xl2 xk1 xk2 )
set input_stack = ( xt1 xt2 xt3 xt4 xt5 xt6 xt7 xt8 xt9 xt10 xt11 xm1 xm2 )

let margin_mv = 1e4
foreach device $nmos_cell
  let margin = 1e3*(@n.xcell.{$device}.nsg13_lv_nmos[vds] - @n.xcell.{$device}.nsg13_lv_nmos[vdss])
  if margin < margin_mv
    let margin_mv = margin
    set worst = xcell.{$device}
  end
end
foreach device $pmos_cell
  let margin = 1e3*(@n.xcell.{$device}.nsg13_lv_pmos[vds] - @n.xcell.{$device}.nsg13_lv_pmos[vdss])
  if margin < margin_mv
    let margin_mv = margin
    set worst = xcell.{$device}
  end
end
foreach device $nmos_input
  let margin = 1e3*(@n.xgin.{$device}.nsg13_lv_nmos[vds] - @n.xgin.{$device}.nsg13_lv_nmos[vdss])
  if margin < margin_mv
    let margin_mv = margin
    set worst = xgin.{$device}
  end
end
foreach device $pmos_input
  let margin = 1e3*(@n.xgin.{$device}.nsg13_lv_pmos[vds] - @n.xgin.{$device}.nsg13_lv_pmos[vdss])
  if margin < margin_mv
    let margin_mv = margin
    set worst = xgin.{$device}
  end
end
foreach device $nmos_vcm
  let margin = 1e3*(@n.xvcm.{$device}.nsg13_lv_nmos[vds] - @n.xvcm.{$device}.nsg13_lv_nmos[vdss])
  if margin < margin_mv
    let margin_mv = margin
    set worst = xvcm.{$device}
  end
end
foreach device $pmos_vcm
  let margin = 1e3*(@n.xvcm.{$device}.nsg13_lv_pmos[vds] - @n.xvcm.{$device}.nsg13_lv_pmos[vdss])
  if margin < margin_mv
    let margin_mv = margin
    set worst = xvcm.{$device}
  end
end

let load_margin_mv = 1e4
foreach cell xcell xgin
  foreach device $loads
    let margin = 1e3*(@n.{$cell}.{$device}.nsg13_lv_pmos[vds] - @n.{$cell}.{$device}.nsg13_lv_pmos[vdss])
    if margin < load_margin_mv
      let load_margin_mv = margin
    end
  end
end

let input_stack_margin_mv = 1e4
foreach device $input_stack
  let margin = 1e3*(@n.xgin.{$device}.nsg13_lv_nmos[vds] - @n.xgin.{$device}.nsg13_lv_nmos[vdss])
  if margin < input_stack_margin_mv
    let input_stack_margin_mv = margin
  end
end
print margin_mv load_margin_mv input_stack_margin_mv
echo least saturation margin in $worst

* differential gain at 10 Hz
ac lin 1 10 10
let gm_cell_gain = mag(v(n2p)-v(n2n))/mag(v(cinp)-v(cinn))
let gm_input_gain = mag(v(n1p)-v(n1n))/mag(v(inp)-v(inn))
let gain = gm_cell_gain
if gm_input_gain < gain
  let gain = gm_input_gain
end
print gm_cell_gain gm_input_gain gain
.endc
.end
