Stirail core devices at the channel operating point, three common modes
* ==============================================================================
* core_devices.sp    Operating points of the core's matched devices
* ==============================================================================
* Three channel copies at shunt common modes 0, VDD/2 and VDD with no load
* current. The run needs --schematic, because the devices of the drawn core
* cannot be probed. A transient starts every copy from VDD = 0 with EN low,
* and the last point of the transient is the operating point that is read.

.include fixture.spice
.include ../blocks/stirail.spice
.include ../blocks/stirail_amp.spice

vsupply     vdd_node    0           pwl(0 0 1u 0 2u {vdd})
vref_source ref_source  0           {vref}
ven         en_drive    0           pulse(0 {vdd} 5u 10n 10n 100u 200u)

xch_c0      vdd_node out_c0   en_drive ref_source lp_c0   ln_c0   channel vcm=0
xch_mid     vdd_node out_mid  en_drive ref_source lp_mid  ln_mid  channel vcm={vdd/2}
xch_vdd     vdd_node out_vdd  en_drive ref_source lp_vdd  ln_vdd  channel vcm={vdd}

.control
set wr_singlescale
set wr_vecnames
save vdd_node

* copy c0: pins, degeneration nodes, devices
save out_c0 xch_c0.ref xch_c0.inp xch_c0.inn
save xch_c0.xdut.xamp.xcore.top_res_in xch_c0.xdut.xamp.xcore.top_res_out
save xch_c0.xdut.xamp.xcore.mirror_res_in xch_c0.xdut.xamp.xcore.mirror_res_out
save @n.xch_c0.xdut.xamp.xcore.xn_inp.nsg13_hv_nmos[gm] @n.xch_c0.xdut.xamp.xcore.xn_inp.nsg13_hv_nmos[gds] @n.xch_c0.xdut.xamp.xcore.xn_inp.nsg13_hv_nmos[ids]
save @n.xch_c0.xdut.xamp.xcore.xn_inn.nsg13_hv_nmos[gm] @n.xch_c0.xdut.xamp.xcore.xn_inn.nsg13_hv_nmos[gds] @n.xch_c0.xdut.xamp.xcore.xn_inn.nsg13_hv_nmos[ids]
save @n.xch_c0.xdut.xamp.xcore.xp_inp.nsg13_hv_pmos[gm] @n.xch_c0.xdut.xamp.xcore.xp_inp.nsg13_hv_pmos[gds] @n.xch_c0.xdut.xamp.xcore.xp_inp.nsg13_hv_pmos[ids]
save @n.xch_c0.xdut.xamp.xcore.xp_inn.nsg13_hv_pmos[gm] @n.xch_c0.xdut.xamp.xcore.xp_inn.nsg13_hv_pmos[gds] @n.xch_c0.xdut.xamp.xcore.xp_inn.nsg13_hv_pmos[ids]
save @n.xch_c0.xdut.xamp.xcore.xtop_in.nsg13_hv_pmos[gm] @n.xch_c0.xdut.xamp.xcore.xtop_in.nsg13_hv_pmos[gds] @n.xch_c0.xdut.xamp.xcore.xtop_in.nsg13_hv_pmos[ids]
save @n.xch_c0.xdut.xamp.xcore.xtop_out.nsg13_hv_pmos[gm] @n.xch_c0.xdut.xamp.xcore.xtop_out.nsg13_hv_pmos[gds] @n.xch_c0.xdut.xamp.xcore.xtop_out.nsg13_hv_pmos[ids]
save @n.xch_c0.xdut.xamp.xcore.xmirror_in.nsg13_hv_nmos[gm] @n.xch_c0.xdut.xamp.xcore.xmirror_in.nsg13_hv_nmos[gds] @n.xch_c0.xdut.xamp.xcore.xmirror_in.nsg13_hv_nmos[ids]
save @n.xch_c0.xdut.xamp.xcore.xmirror_out.nsg13_hv_nmos[gm] @n.xch_c0.xdut.xamp.xcore.xmirror_out.nsg13_hv_nmos[gds] @n.xch_c0.xdut.xamp.xcore.xmirror_out.nsg13_hv_nmos[ids]
save @n.xch_c0.xdut.xamp.xcore.xn_inp.nsg13_hv_nmos[vds] @n.xch_c0.xdut.xamp.xcore.xn_inp.nsg13_hv_nmos[vdss]
save @n.xch_c0.xdut.xamp.xcore.xn_inn.nsg13_hv_nmos[vds] @n.xch_c0.xdut.xamp.xcore.xn_inn.nsg13_hv_nmos[vdss]
save @n.xch_c0.xdut.xamp.xcore.xtop_in.nsg13_hv_pmos[vds] @n.xch_c0.xdut.xamp.xcore.xtop_in.nsg13_hv_pmos[vdss]
save @n.xch_c0.xdut.xamp.xcore.xtop_out.nsg13_hv_pmos[vds] @n.xch_c0.xdut.xamp.xcore.xtop_out.nsg13_hv_pmos[vdss]
save @n.xch_c0.xdut.xamp.xcore.xcas_p_in.nsg13_hv_pmos[vds] @n.xch_c0.xdut.xamp.xcore.xcas_p_in.nsg13_hv_pmos[vdss]
save @n.xch_c0.xdut.xamp.xcore.xcas_p_out.nsg13_hv_pmos[vds] @n.xch_c0.xdut.xamp.xcore.xcas_p_out.nsg13_hv_pmos[vdss]
save @n.xch_c0.xdut.xamp.xcore.xp_inp.nsg13_hv_pmos[vds] @n.xch_c0.xdut.xamp.xcore.xp_inp.nsg13_hv_pmos[vdss]
save @n.xch_c0.xdut.xamp.xcore.xp_inn.nsg13_hv_pmos[vds] @n.xch_c0.xdut.xamp.xcore.xp_inn.nsg13_hv_pmos[vdss]
save @n.xch_c0.xdut.xamp.xcore.xmirror_in.nsg13_hv_nmos[vds] @n.xch_c0.xdut.xamp.xcore.xmirror_in.nsg13_hv_nmos[vdss]
save @n.xch_c0.xdut.xamp.xcore.xmirror_out.nsg13_hv_nmos[vds] @n.xch_c0.xdut.xamp.xcore.xmirror_out.nsg13_hv_nmos[vdss]
save @n.xch_c0.xdut.xamp.xcore.xcas_n_in.nsg13_hv_nmos[vds] @n.xch_c0.xdut.xamp.xcore.xcas_n_in.nsg13_hv_nmos[vdss]
save @n.xch_c0.xdut.xamp.xcore.xcas_n_out.nsg13_hv_nmos[vds] @n.xch_c0.xdut.xamp.xcore.xcas_n_out.nsg13_hv_nmos[vdss]

* copy mid: pins, degeneration nodes, devices
save out_mid xch_mid.ref xch_mid.inp xch_mid.inn
save xch_mid.xdut.xamp.xcore.top_res_in xch_mid.xdut.xamp.xcore.top_res_out
save xch_mid.xdut.xamp.xcore.mirror_res_in xch_mid.xdut.xamp.xcore.mirror_res_out
save @n.xch_mid.xdut.xamp.xcore.xn_inp.nsg13_hv_nmos[gm] @n.xch_mid.xdut.xamp.xcore.xn_inp.nsg13_hv_nmos[gds] @n.xch_mid.xdut.xamp.xcore.xn_inp.nsg13_hv_nmos[ids]
save @n.xch_mid.xdut.xamp.xcore.xn_inn.nsg13_hv_nmos[gm] @n.xch_mid.xdut.xamp.xcore.xn_inn.nsg13_hv_nmos[gds] @n.xch_mid.xdut.xamp.xcore.xn_inn.nsg13_hv_nmos[ids]
save @n.xch_mid.xdut.xamp.xcore.xp_inp.nsg13_hv_pmos[gm] @n.xch_mid.xdut.xamp.xcore.xp_inp.nsg13_hv_pmos[gds] @n.xch_mid.xdut.xamp.xcore.xp_inp.nsg13_hv_pmos[ids]
save @n.xch_mid.xdut.xamp.xcore.xp_inn.nsg13_hv_pmos[gm] @n.xch_mid.xdut.xamp.xcore.xp_inn.nsg13_hv_pmos[gds] @n.xch_mid.xdut.xamp.xcore.xp_inn.nsg13_hv_pmos[ids]
save @n.xch_mid.xdut.xamp.xcore.xtop_in.nsg13_hv_pmos[gm] @n.xch_mid.xdut.xamp.xcore.xtop_in.nsg13_hv_pmos[gds] @n.xch_mid.xdut.xamp.xcore.xtop_in.nsg13_hv_pmos[ids]
save @n.xch_mid.xdut.xamp.xcore.xtop_out.nsg13_hv_pmos[gm] @n.xch_mid.xdut.xamp.xcore.xtop_out.nsg13_hv_pmos[gds] @n.xch_mid.xdut.xamp.xcore.xtop_out.nsg13_hv_pmos[ids]
save @n.xch_mid.xdut.xamp.xcore.xmirror_in.nsg13_hv_nmos[gm] @n.xch_mid.xdut.xamp.xcore.xmirror_in.nsg13_hv_nmos[gds] @n.xch_mid.xdut.xamp.xcore.xmirror_in.nsg13_hv_nmos[ids]
save @n.xch_mid.xdut.xamp.xcore.xmirror_out.nsg13_hv_nmos[gm] @n.xch_mid.xdut.xamp.xcore.xmirror_out.nsg13_hv_nmos[gds] @n.xch_mid.xdut.xamp.xcore.xmirror_out.nsg13_hv_nmos[ids]
save @n.xch_mid.xdut.xamp.xcore.xn_inp.nsg13_hv_nmos[vds] @n.xch_mid.xdut.xamp.xcore.xn_inp.nsg13_hv_nmos[vdss]
save @n.xch_mid.xdut.xamp.xcore.xn_inn.nsg13_hv_nmos[vds] @n.xch_mid.xdut.xamp.xcore.xn_inn.nsg13_hv_nmos[vdss]
save @n.xch_mid.xdut.xamp.xcore.xtop_in.nsg13_hv_pmos[vds] @n.xch_mid.xdut.xamp.xcore.xtop_in.nsg13_hv_pmos[vdss]
save @n.xch_mid.xdut.xamp.xcore.xtop_out.nsg13_hv_pmos[vds] @n.xch_mid.xdut.xamp.xcore.xtop_out.nsg13_hv_pmos[vdss]
save @n.xch_mid.xdut.xamp.xcore.xcas_p_in.nsg13_hv_pmos[vds] @n.xch_mid.xdut.xamp.xcore.xcas_p_in.nsg13_hv_pmos[vdss]
save @n.xch_mid.xdut.xamp.xcore.xcas_p_out.nsg13_hv_pmos[vds] @n.xch_mid.xdut.xamp.xcore.xcas_p_out.nsg13_hv_pmos[vdss]
save @n.xch_mid.xdut.xamp.xcore.xp_inp.nsg13_hv_pmos[vds] @n.xch_mid.xdut.xamp.xcore.xp_inp.nsg13_hv_pmos[vdss]
save @n.xch_mid.xdut.xamp.xcore.xp_inn.nsg13_hv_pmos[vds] @n.xch_mid.xdut.xamp.xcore.xp_inn.nsg13_hv_pmos[vdss]
save @n.xch_mid.xdut.xamp.xcore.xmirror_in.nsg13_hv_nmos[vds] @n.xch_mid.xdut.xamp.xcore.xmirror_in.nsg13_hv_nmos[vdss]
save @n.xch_mid.xdut.xamp.xcore.xmirror_out.nsg13_hv_nmos[vds] @n.xch_mid.xdut.xamp.xcore.xmirror_out.nsg13_hv_nmos[vdss]
save @n.xch_mid.xdut.xamp.xcore.xcas_n_in.nsg13_hv_nmos[vds] @n.xch_mid.xdut.xamp.xcore.xcas_n_in.nsg13_hv_nmos[vdss]
save @n.xch_mid.xdut.xamp.xcore.xcas_n_out.nsg13_hv_nmos[vds] @n.xch_mid.xdut.xamp.xcore.xcas_n_out.nsg13_hv_nmos[vdss]

* copy vdd: pins, degeneration nodes, devices
save out_vdd xch_vdd.ref xch_vdd.inp xch_vdd.inn
save xch_vdd.xdut.xamp.xcore.top_res_in xch_vdd.xdut.xamp.xcore.top_res_out
save xch_vdd.xdut.xamp.xcore.mirror_res_in xch_vdd.xdut.xamp.xcore.mirror_res_out
save @n.xch_vdd.xdut.xamp.xcore.xn_inp.nsg13_hv_nmos[gm] @n.xch_vdd.xdut.xamp.xcore.xn_inp.nsg13_hv_nmos[gds] @n.xch_vdd.xdut.xamp.xcore.xn_inp.nsg13_hv_nmos[ids]
save @n.xch_vdd.xdut.xamp.xcore.xn_inn.nsg13_hv_nmos[gm] @n.xch_vdd.xdut.xamp.xcore.xn_inn.nsg13_hv_nmos[gds] @n.xch_vdd.xdut.xamp.xcore.xn_inn.nsg13_hv_nmos[ids]
save @n.xch_vdd.xdut.xamp.xcore.xp_inp.nsg13_hv_pmos[gm] @n.xch_vdd.xdut.xamp.xcore.xp_inp.nsg13_hv_pmos[gds] @n.xch_vdd.xdut.xamp.xcore.xp_inp.nsg13_hv_pmos[ids]
save @n.xch_vdd.xdut.xamp.xcore.xp_inn.nsg13_hv_pmos[gm] @n.xch_vdd.xdut.xamp.xcore.xp_inn.nsg13_hv_pmos[gds] @n.xch_vdd.xdut.xamp.xcore.xp_inn.nsg13_hv_pmos[ids]
save @n.xch_vdd.xdut.xamp.xcore.xtop_in.nsg13_hv_pmos[gm] @n.xch_vdd.xdut.xamp.xcore.xtop_in.nsg13_hv_pmos[gds] @n.xch_vdd.xdut.xamp.xcore.xtop_in.nsg13_hv_pmos[ids]
save @n.xch_vdd.xdut.xamp.xcore.xtop_out.nsg13_hv_pmos[gm] @n.xch_vdd.xdut.xamp.xcore.xtop_out.nsg13_hv_pmos[gds] @n.xch_vdd.xdut.xamp.xcore.xtop_out.nsg13_hv_pmos[ids]
save @n.xch_vdd.xdut.xamp.xcore.xmirror_in.nsg13_hv_nmos[gm] @n.xch_vdd.xdut.xamp.xcore.xmirror_in.nsg13_hv_nmos[gds] @n.xch_vdd.xdut.xamp.xcore.xmirror_in.nsg13_hv_nmos[ids]
save @n.xch_vdd.xdut.xamp.xcore.xmirror_out.nsg13_hv_nmos[gm] @n.xch_vdd.xdut.xamp.xcore.xmirror_out.nsg13_hv_nmos[gds] @n.xch_vdd.xdut.xamp.xcore.xmirror_out.nsg13_hv_nmos[ids]
save @n.xch_vdd.xdut.xamp.xcore.xn_inp.nsg13_hv_nmos[vds] @n.xch_vdd.xdut.xamp.xcore.xn_inp.nsg13_hv_nmos[vdss]
save @n.xch_vdd.xdut.xamp.xcore.xn_inn.nsg13_hv_nmos[vds] @n.xch_vdd.xdut.xamp.xcore.xn_inn.nsg13_hv_nmos[vdss]
save @n.xch_vdd.xdut.xamp.xcore.xtop_in.nsg13_hv_pmos[vds] @n.xch_vdd.xdut.xamp.xcore.xtop_in.nsg13_hv_pmos[vdss]
save @n.xch_vdd.xdut.xamp.xcore.xtop_out.nsg13_hv_pmos[vds] @n.xch_vdd.xdut.xamp.xcore.xtop_out.nsg13_hv_pmos[vdss]
save @n.xch_vdd.xdut.xamp.xcore.xcas_p_in.nsg13_hv_pmos[vds] @n.xch_vdd.xdut.xamp.xcore.xcas_p_in.nsg13_hv_pmos[vdss]
save @n.xch_vdd.xdut.xamp.xcore.xcas_p_out.nsg13_hv_pmos[vds] @n.xch_vdd.xdut.xamp.xcore.xcas_p_out.nsg13_hv_pmos[vdss]
save @n.xch_vdd.xdut.xamp.xcore.xp_inp.nsg13_hv_pmos[vds] @n.xch_vdd.xdut.xamp.xcore.xp_inp.nsg13_hv_pmos[vdss]
save @n.xch_vdd.xdut.xamp.xcore.xp_inn.nsg13_hv_pmos[vds] @n.xch_vdd.xdut.xamp.xcore.xp_inn.nsg13_hv_pmos[vdss]
save @n.xch_vdd.xdut.xamp.xcore.xmirror_in.nsg13_hv_nmos[vds] @n.xch_vdd.xdut.xamp.xcore.xmirror_in.nsg13_hv_nmos[vdss]
save @n.xch_vdd.xdut.xamp.xcore.xmirror_out.nsg13_hv_nmos[vds] @n.xch_vdd.xdut.xamp.xcore.xmirror_out.nsg13_hv_nmos[vdss]
save @n.xch_vdd.xdut.xamp.xcore.xcas_n_in.nsg13_hv_nmos[vds] @n.xch_vdd.xdut.xamp.xcore.xcas_n_in.nsg13_hv_nmos[vdss]
save @n.xch_vdd.xdut.xamp.xcore.xcas_n_out.nsg13_hv_nmos[vds] @n.xch_vdd.xdut.xamp.xcore.xcas_n_out.nsg13_hv_nmos[vdss]

tran 10n 40u 0 50n

* last row read by model/records.py
wrdata core_devices.dat v(vdd_node)
+ v(out_c0) v(xch_c0.ref) v(xch_c0.inp) v(xch_c0.inn)
+ v(xch_c0.xdut.xamp.xcore.top_res_in) v(xch_c0.xdut.xamp.xcore.top_res_out) v(xch_c0.xdut.xamp.xcore.mirror_res_in) v(xch_c0.xdut.xamp.xcore.mirror_res_out)
+ @n.xch_c0.xdut.xamp.xcore.xn_inp.nsg13_hv_nmos[gm] @n.xch_c0.xdut.xamp.xcore.xn_inp.nsg13_hv_nmos[gds] @n.xch_c0.xdut.xamp.xcore.xn_inp.nsg13_hv_nmos[ids]
+ @n.xch_c0.xdut.xamp.xcore.xn_inn.nsg13_hv_nmos[gm] @n.xch_c0.xdut.xamp.xcore.xn_inn.nsg13_hv_nmos[gds] @n.xch_c0.xdut.xamp.xcore.xn_inn.nsg13_hv_nmos[ids]
+ @n.xch_c0.xdut.xamp.xcore.xp_inp.nsg13_hv_pmos[gm] @n.xch_c0.xdut.xamp.xcore.xp_inp.nsg13_hv_pmos[gds] @n.xch_c0.xdut.xamp.xcore.xp_inp.nsg13_hv_pmos[ids]
+ @n.xch_c0.xdut.xamp.xcore.xp_inn.nsg13_hv_pmos[gm] @n.xch_c0.xdut.xamp.xcore.xp_inn.nsg13_hv_pmos[gds] @n.xch_c0.xdut.xamp.xcore.xp_inn.nsg13_hv_pmos[ids]
+ @n.xch_c0.xdut.xamp.xcore.xtop_in.nsg13_hv_pmos[gm] @n.xch_c0.xdut.xamp.xcore.xtop_in.nsg13_hv_pmos[gds] @n.xch_c0.xdut.xamp.xcore.xtop_in.nsg13_hv_pmos[ids]
+ @n.xch_c0.xdut.xamp.xcore.xtop_out.nsg13_hv_pmos[gm] @n.xch_c0.xdut.xamp.xcore.xtop_out.nsg13_hv_pmos[gds] @n.xch_c0.xdut.xamp.xcore.xtop_out.nsg13_hv_pmos[ids]
+ @n.xch_c0.xdut.xamp.xcore.xmirror_in.nsg13_hv_nmos[gm] @n.xch_c0.xdut.xamp.xcore.xmirror_in.nsg13_hv_nmos[gds] @n.xch_c0.xdut.xamp.xcore.xmirror_in.nsg13_hv_nmos[ids]
+ @n.xch_c0.xdut.xamp.xcore.xmirror_out.nsg13_hv_nmos[gm] @n.xch_c0.xdut.xamp.xcore.xmirror_out.nsg13_hv_nmos[gds] @n.xch_c0.xdut.xamp.xcore.xmirror_out.nsg13_hv_nmos[ids]
+ @n.xch_c0.xdut.xamp.xcore.xn_inp.nsg13_hv_nmos[vds] @n.xch_c0.xdut.xamp.xcore.xn_inp.nsg13_hv_nmos[vdss]
+ @n.xch_c0.xdut.xamp.xcore.xn_inn.nsg13_hv_nmos[vds] @n.xch_c0.xdut.xamp.xcore.xn_inn.nsg13_hv_nmos[vdss]
+ @n.xch_c0.xdut.xamp.xcore.xtop_in.nsg13_hv_pmos[vds] @n.xch_c0.xdut.xamp.xcore.xtop_in.nsg13_hv_pmos[vdss]
+ @n.xch_c0.xdut.xamp.xcore.xtop_out.nsg13_hv_pmos[vds] @n.xch_c0.xdut.xamp.xcore.xtop_out.nsg13_hv_pmos[vdss]
+ @n.xch_c0.xdut.xamp.xcore.xcas_p_in.nsg13_hv_pmos[vds] @n.xch_c0.xdut.xamp.xcore.xcas_p_in.nsg13_hv_pmos[vdss]
+ @n.xch_c0.xdut.xamp.xcore.xcas_p_out.nsg13_hv_pmos[vds] @n.xch_c0.xdut.xamp.xcore.xcas_p_out.nsg13_hv_pmos[vdss]
+ @n.xch_c0.xdut.xamp.xcore.xp_inp.nsg13_hv_pmos[vds] @n.xch_c0.xdut.xamp.xcore.xp_inp.nsg13_hv_pmos[vdss]
+ @n.xch_c0.xdut.xamp.xcore.xp_inn.nsg13_hv_pmos[vds] @n.xch_c0.xdut.xamp.xcore.xp_inn.nsg13_hv_pmos[vdss]
+ @n.xch_c0.xdut.xamp.xcore.xmirror_in.nsg13_hv_nmos[vds] @n.xch_c0.xdut.xamp.xcore.xmirror_in.nsg13_hv_nmos[vdss]
+ @n.xch_c0.xdut.xamp.xcore.xmirror_out.nsg13_hv_nmos[vds] @n.xch_c0.xdut.xamp.xcore.xmirror_out.nsg13_hv_nmos[vdss]
+ @n.xch_c0.xdut.xamp.xcore.xcas_n_in.nsg13_hv_nmos[vds] @n.xch_c0.xdut.xamp.xcore.xcas_n_in.nsg13_hv_nmos[vdss]
+ @n.xch_c0.xdut.xamp.xcore.xcas_n_out.nsg13_hv_nmos[vds] @n.xch_c0.xdut.xamp.xcore.xcas_n_out.nsg13_hv_nmos[vdss]
+ v(out_mid) v(xch_mid.ref) v(xch_mid.inp) v(xch_mid.inn)
+ v(xch_mid.xdut.xamp.xcore.top_res_in) v(xch_mid.xdut.xamp.xcore.top_res_out) v(xch_mid.xdut.xamp.xcore.mirror_res_in) v(xch_mid.xdut.xamp.xcore.mirror_res_out)
+ @n.xch_mid.xdut.xamp.xcore.xn_inp.nsg13_hv_nmos[gm] @n.xch_mid.xdut.xamp.xcore.xn_inp.nsg13_hv_nmos[gds] @n.xch_mid.xdut.xamp.xcore.xn_inp.nsg13_hv_nmos[ids]
+ @n.xch_mid.xdut.xamp.xcore.xn_inn.nsg13_hv_nmos[gm] @n.xch_mid.xdut.xamp.xcore.xn_inn.nsg13_hv_nmos[gds] @n.xch_mid.xdut.xamp.xcore.xn_inn.nsg13_hv_nmos[ids]
+ @n.xch_mid.xdut.xamp.xcore.xp_inp.nsg13_hv_pmos[gm] @n.xch_mid.xdut.xamp.xcore.xp_inp.nsg13_hv_pmos[gds] @n.xch_mid.xdut.xamp.xcore.xp_inp.nsg13_hv_pmos[ids]
+ @n.xch_mid.xdut.xamp.xcore.xp_inn.nsg13_hv_pmos[gm] @n.xch_mid.xdut.xamp.xcore.xp_inn.nsg13_hv_pmos[gds] @n.xch_mid.xdut.xamp.xcore.xp_inn.nsg13_hv_pmos[ids]
+ @n.xch_mid.xdut.xamp.xcore.xtop_in.nsg13_hv_pmos[gm] @n.xch_mid.xdut.xamp.xcore.xtop_in.nsg13_hv_pmos[gds] @n.xch_mid.xdut.xamp.xcore.xtop_in.nsg13_hv_pmos[ids]
+ @n.xch_mid.xdut.xamp.xcore.xtop_out.nsg13_hv_pmos[gm] @n.xch_mid.xdut.xamp.xcore.xtop_out.nsg13_hv_pmos[gds] @n.xch_mid.xdut.xamp.xcore.xtop_out.nsg13_hv_pmos[ids]
+ @n.xch_mid.xdut.xamp.xcore.xmirror_in.nsg13_hv_nmos[gm] @n.xch_mid.xdut.xamp.xcore.xmirror_in.nsg13_hv_nmos[gds] @n.xch_mid.xdut.xamp.xcore.xmirror_in.nsg13_hv_nmos[ids]
+ @n.xch_mid.xdut.xamp.xcore.xmirror_out.nsg13_hv_nmos[gm] @n.xch_mid.xdut.xamp.xcore.xmirror_out.nsg13_hv_nmos[gds] @n.xch_mid.xdut.xamp.xcore.xmirror_out.nsg13_hv_nmos[ids]
+ @n.xch_mid.xdut.xamp.xcore.xn_inp.nsg13_hv_nmos[vds] @n.xch_mid.xdut.xamp.xcore.xn_inp.nsg13_hv_nmos[vdss]
+ @n.xch_mid.xdut.xamp.xcore.xn_inn.nsg13_hv_nmos[vds] @n.xch_mid.xdut.xamp.xcore.xn_inn.nsg13_hv_nmos[vdss]
+ @n.xch_mid.xdut.xamp.xcore.xtop_in.nsg13_hv_pmos[vds] @n.xch_mid.xdut.xamp.xcore.xtop_in.nsg13_hv_pmos[vdss]
+ @n.xch_mid.xdut.xamp.xcore.xtop_out.nsg13_hv_pmos[vds] @n.xch_mid.xdut.xamp.xcore.xtop_out.nsg13_hv_pmos[vdss]
+ @n.xch_mid.xdut.xamp.xcore.xcas_p_in.nsg13_hv_pmos[vds] @n.xch_mid.xdut.xamp.xcore.xcas_p_in.nsg13_hv_pmos[vdss]
+ @n.xch_mid.xdut.xamp.xcore.xcas_p_out.nsg13_hv_pmos[vds] @n.xch_mid.xdut.xamp.xcore.xcas_p_out.nsg13_hv_pmos[vdss]
+ @n.xch_mid.xdut.xamp.xcore.xp_inp.nsg13_hv_pmos[vds] @n.xch_mid.xdut.xamp.xcore.xp_inp.nsg13_hv_pmos[vdss]
+ @n.xch_mid.xdut.xamp.xcore.xp_inn.nsg13_hv_pmos[vds] @n.xch_mid.xdut.xamp.xcore.xp_inn.nsg13_hv_pmos[vdss]
+ @n.xch_mid.xdut.xamp.xcore.xmirror_in.nsg13_hv_nmos[vds] @n.xch_mid.xdut.xamp.xcore.xmirror_in.nsg13_hv_nmos[vdss]
+ @n.xch_mid.xdut.xamp.xcore.xmirror_out.nsg13_hv_nmos[vds] @n.xch_mid.xdut.xamp.xcore.xmirror_out.nsg13_hv_nmos[vdss]
+ @n.xch_mid.xdut.xamp.xcore.xcas_n_in.nsg13_hv_nmos[vds] @n.xch_mid.xdut.xamp.xcore.xcas_n_in.nsg13_hv_nmos[vdss]
+ @n.xch_mid.xdut.xamp.xcore.xcas_n_out.nsg13_hv_nmos[vds] @n.xch_mid.xdut.xamp.xcore.xcas_n_out.nsg13_hv_nmos[vdss]
+ v(out_vdd) v(xch_vdd.ref) v(xch_vdd.inp) v(xch_vdd.inn)
+ v(xch_vdd.xdut.xamp.xcore.top_res_in) v(xch_vdd.xdut.xamp.xcore.top_res_out) v(xch_vdd.xdut.xamp.xcore.mirror_res_in) v(xch_vdd.xdut.xamp.xcore.mirror_res_out)
+ @n.xch_vdd.xdut.xamp.xcore.xn_inp.nsg13_hv_nmos[gm] @n.xch_vdd.xdut.xamp.xcore.xn_inp.nsg13_hv_nmos[gds] @n.xch_vdd.xdut.xamp.xcore.xn_inp.nsg13_hv_nmos[ids]
+ @n.xch_vdd.xdut.xamp.xcore.xn_inn.nsg13_hv_nmos[gm] @n.xch_vdd.xdut.xamp.xcore.xn_inn.nsg13_hv_nmos[gds] @n.xch_vdd.xdut.xamp.xcore.xn_inn.nsg13_hv_nmos[ids]
+ @n.xch_vdd.xdut.xamp.xcore.xp_inp.nsg13_hv_pmos[gm] @n.xch_vdd.xdut.xamp.xcore.xp_inp.nsg13_hv_pmos[gds] @n.xch_vdd.xdut.xamp.xcore.xp_inp.nsg13_hv_pmos[ids]
+ @n.xch_vdd.xdut.xamp.xcore.xp_inn.nsg13_hv_pmos[gm] @n.xch_vdd.xdut.xamp.xcore.xp_inn.nsg13_hv_pmos[gds] @n.xch_vdd.xdut.xamp.xcore.xp_inn.nsg13_hv_pmos[ids]
+ @n.xch_vdd.xdut.xamp.xcore.xtop_in.nsg13_hv_pmos[gm] @n.xch_vdd.xdut.xamp.xcore.xtop_in.nsg13_hv_pmos[gds] @n.xch_vdd.xdut.xamp.xcore.xtop_in.nsg13_hv_pmos[ids]
+ @n.xch_vdd.xdut.xamp.xcore.xtop_out.nsg13_hv_pmos[gm] @n.xch_vdd.xdut.xamp.xcore.xtop_out.nsg13_hv_pmos[gds] @n.xch_vdd.xdut.xamp.xcore.xtop_out.nsg13_hv_pmos[ids]
+ @n.xch_vdd.xdut.xamp.xcore.xmirror_in.nsg13_hv_nmos[gm] @n.xch_vdd.xdut.xamp.xcore.xmirror_in.nsg13_hv_nmos[gds] @n.xch_vdd.xdut.xamp.xcore.xmirror_in.nsg13_hv_nmos[ids]
+ @n.xch_vdd.xdut.xamp.xcore.xmirror_out.nsg13_hv_nmos[gm] @n.xch_vdd.xdut.xamp.xcore.xmirror_out.nsg13_hv_nmos[gds] @n.xch_vdd.xdut.xamp.xcore.xmirror_out.nsg13_hv_nmos[ids]
+ @n.xch_vdd.xdut.xamp.xcore.xn_inp.nsg13_hv_nmos[vds] @n.xch_vdd.xdut.xamp.xcore.xn_inp.nsg13_hv_nmos[vdss]
+ @n.xch_vdd.xdut.xamp.xcore.xn_inn.nsg13_hv_nmos[vds] @n.xch_vdd.xdut.xamp.xcore.xn_inn.nsg13_hv_nmos[vdss]
+ @n.xch_vdd.xdut.xamp.xcore.xtop_in.nsg13_hv_pmos[vds] @n.xch_vdd.xdut.xamp.xcore.xtop_in.nsg13_hv_pmos[vdss]
+ @n.xch_vdd.xdut.xamp.xcore.xtop_out.nsg13_hv_pmos[vds] @n.xch_vdd.xdut.xamp.xcore.xtop_out.nsg13_hv_pmos[vdss]
+ @n.xch_vdd.xdut.xamp.xcore.xcas_p_in.nsg13_hv_pmos[vds] @n.xch_vdd.xdut.xamp.xcore.xcas_p_in.nsg13_hv_pmos[vdss]
+ @n.xch_vdd.xdut.xamp.xcore.xcas_p_out.nsg13_hv_pmos[vds] @n.xch_vdd.xdut.xamp.xcore.xcas_p_out.nsg13_hv_pmos[vdss]
+ @n.xch_vdd.xdut.xamp.xcore.xp_inp.nsg13_hv_pmos[vds] @n.xch_vdd.xdut.xamp.xcore.xp_inp.nsg13_hv_pmos[vdss]
+ @n.xch_vdd.xdut.xamp.xcore.xp_inn.nsg13_hv_pmos[vds] @n.xch_vdd.xdut.xamp.xcore.xp_inn.nsg13_hv_pmos[vdss]
+ @n.xch_vdd.xdut.xamp.xcore.xmirror_in.nsg13_hv_nmos[vds] @n.xch_vdd.xdut.xamp.xcore.xmirror_in.nsg13_hv_nmos[vdss]
+ @n.xch_vdd.xdut.xamp.xcore.xmirror_out.nsg13_hv_nmos[vds] @n.xch_vdd.xdut.xamp.xcore.xmirror_out.nsg13_hv_nmos[vdss]
+ @n.xch_vdd.xdut.xamp.xcore.xcas_n_in.nsg13_hv_nmos[vds] @n.xch_vdd.xdut.xamp.xcore.xcas_n_in.nsg13_hv_nmos[vdss]
+ @n.xch_vdd.xdut.xamp.xcore.xcas_n_out.nsg13_hv_nmos[vds] @n.xch_vdd.xdut.xamp.xcore.xcas_n_out.nsg13_hv_nmos[vdss]
.endc

.end
