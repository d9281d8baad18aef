Cunris bias operating point: branch currents and current source headroom, oscillation not started
.include benches/fixture.spice

* SUPPLIES
vdd vdd 0 dc {vdd}
vsoc vsoc 0 dc {vdd}
xref irefsoc vsoc 0 soc_iref start=100u
viref irefsoc iref dc 0

* CONTROLS
xc0 code0 vdd 0 code_bit
xc1 code1 vdd 0 code_bit
xc2 code2 0 0 code_bit
vset vset 0 dc 0.6
xtune vtune vset 0 tune_source

* DUT AND LOAD
* The operating point is taken on the core's schematic, because the extracted
* netlist renumbers the devices that the probes below name. Its extraction
* adds capacitance only, so the operating point is the same.
xdut vdd 0 vtune iref code0 code1 code2 lop lon cunris_schematic
xload lop lon 0 lo_load

.control
op

* NODES
let iref_v = v(iref)
let vbp_v = v(xdut.xtop.xcore.vbp)
let vbb_v = v(xdut.xtop.vbb)
let ct_v = v(xdut.xtop.ct)
echo "iref_v = $&iref_v"
echo "vbp_v = $&vbp_v"
echo "vbb_v = $&vbb_v"
echo "ct_v = $&ct_v"

* BRANCH CURRENTS
let i_iref_ma = i(viref) * 1e3
let i_pair_ma = @q.xdut.xtop.xcore.xpair.xq1.qnpn13g2[ic] * 1e3
let i_pair_emitter_ma = i_pair_ma / 3
let i_buffer_ma = @q.xdut.xtop.xbuf.xqp.qnpn13g2[ic] * 1e3
let i_pair_replica_ma = @q.xdut.xtop.xcore.xbias.xqr.qnpn13g2[ic] * 1e3
let i_buffer_replica_ma = @q.xdut.xtop.xcore.xbias.xqb.qnpn13g2[ic] * 1e3
let i_multiplier_ma = @n.xdut.xtop.xcore.xbias.xmn1.nsg13_lv_nmos[ids] * 1e3
let i_amp_tail_ma = (@n.xdut.xtop.xcore.xbias.xm1.nsg13_lv_pmos[ids] + @n.xdut.xtop.xcore.xbias.xm2.nsg13_lv_pmos[ids]) * 1e3
let i_amp_output_ma = @n.xdut.xtop.xcore.xbias.xn3.nsg13_lv_nmos[ids] * 1e3
let i_pass_ma = @n.xdut.xtop.xcore.xbias.xpass.nsg13_lv_pmos[ids] * 1e3
let i_supply_ma = -i(vdd) * 1e3
echo "i_iref_ma = $&i_iref_ma"
echo "i_pair_ma = $&i_pair_ma"
echo "i_pair_emitter_ma = $&i_pair_emitter_ma"
echo "i_buffer_ma = $&i_buffer_ma"
echo "i_pair_replica_ma = $&i_pair_replica_ma"
echo "i_buffer_replica_ma = $&i_buffer_replica_ma"
echo "i_multiplier_ma = $&i_multiplier_ma"
echo "i_amp_tail_ma = $&i_amp_tail_ma"
echo "i_amp_output_ma = $&i_amp_output_ma"
echo "i_pass_ma = $&i_pass_ma"
echo "i_supply_ma = $&i_supply_ma"

* HEADROOM
* VDS minus the model's saturation voltage of every current source, in mV.
* xmn1 is the multiplier, xmp1 and xmp2 feed the replicas, xmpt is the
* amplifier tail and xn3, xp4 and xn4 are the amplifier's output mirrors.
let headroom_min_mv = 1e6
let headroom_xmn1_mv = (abs(@n.xdut.xtop.xcore.xbias.xmn1.nsg13_lv_nmos[vds]) - abs(@n.xdut.xtop.xcore.xbias.xmn1.nsg13_lv_nmos[vdss])) * 1e3
echo "headroom_xmn1_mv = $&headroom_xmn1_mv"
let headroom_min_mv = (headroom_min_mv + headroom_xmn1_mv - abs(headroom_min_mv - headroom_xmn1_mv)) / 2
let headroom_xn3_mv = (abs(@n.xdut.xtop.xcore.xbias.xn3.nsg13_lv_nmos[vds]) - abs(@n.xdut.xtop.xcore.xbias.xn3.nsg13_lv_nmos[vdss])) * 1e3
echo "headroom_xn3_mv = $&headroom_xn3_mv"
let headroom_min_mv = (headroom_min_mv + headroom_xn3_mv - abs(headroom_min_mv - headroom_xn3_mv)) / 2
let headroom_xn4_mv = (abs(@n.xdut.xtop.xcore.xbias.xn4.nsg13_lv_nmos[vds]) - abs(@n.xdut.xtop.xcore.xbias.xn4.nsg13_lv_nmos[vdss])) * 1e3
echo "headroom_xn4_mv = $&headroom_xn4_mv"
let headroom_min_mv = (headroom_min_mv + headroom_xn4_mv - abs(headroom_min_mv - headroom_xn4_mv)) / 2
let headroom_xmp1_mv = (abs(@n.xdut.xtop.xcore.xbias.xmp1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xtop.xcore.xbias.xmp1.nsg13_lv_pmos[vdss])) * 1e3
echo "headroom_xmp1_mv = $&headroom_xmp1_mv"
let headroom_min_mv = (headroom_min_mv + headroom_xmp1_mv - abs(headroom_min_mv - headroom_xmp1_mv)) / 2
let headroom_xmp2_mv = (abs(@n.xdut.xtop.xcore.xbias.xmp2.nsg13_lv_pmos[vds]) - abs(@n.xdut.xtop.xcore.xbias.xmp2.nsg13_lv_pmos[vdss])) * 1e3
echo "headroom_xmp2_mv = $&headroom_xmp2_mv"
let headroom_min_mv = (headroom_min_mv + headroom_xmp2_mv - abs(headroom_min_mv - headroom_xmp2_mv)) / 2
let headroom_xmpt_mv = (abs(@n.xdut.xtop.xcore.xbias.xmpt.nsg13_lv_pmos[vds]) - abs(@n.xdut.xtop.xcore.xbias.xmpt.nsg13_lv_pmos[vdss])) * 1e3
echo "headroom_xmpt_mv = $&headroom_xmpt_mv"
let headroom_min_mv = (headroom_min_mv + headroom_xmpt_mv - abs(headroom_min_mv - headroom_xmpt_mv)) / 2
let headroom_xp4_mv = (abs(@n.xdut.xtop.xcore.xbias.xp4.nsg13_lv_pmos[vds]) - abs(@n.xdut.xtop.xcore.xbias.xp4.nsg13_lv_pmos[vdss])) * 1e3
echo "headroom_xp4_mv = $&headroom_xp4_mv"
let headroom_min_mv = (headroom_min_mv + headroom_xp4_mv - abs(headroom_min_mv - headroom_xp4_mv)) / 2
echo "headroom_min_mv = $&headroom_min_mv"
.endc
.end
