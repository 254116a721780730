* cotter-guard 2 kV HBM, NS and ND modes
.include ../cells/cotter_guard.spice

* NS mode: pad zapped negative, VSS grounded, VDD floating
vns_ground VSS_NS 0 0
rns_float VDD_NS 0 1g
cns_zap zap_ns 0 100p ic=-2000
rns_zap zap_ns zap_ns_r 1.5k
lns_zap zap_ns_r PAD_NS 7.5u ic=0
rns_ref REF_NS VSS_NS 1k
xbsel_ns SEL_NS VSS_NS VDD_NS VSS_NS sg13g2_buf_1
xbt0_ns T0_NS VSS_NS VDD_NS VSS_NS sg13g2_buf_1
xbt1_ns T1_NS VSS_NS VDD_NS VSS_NS sg13g2_buf_1
xbt2_ns T2_NS VSS_NS VDD_NS VSS_NS sg13g2_buf_1
xbt3_ns T3_NS VSS_NS VDD_NS VSS_NS sg13g2_buf_1
xbt4_ns T4_NS VSS_NS VDD_NS VSS_NS sg13g2_buf_1
xbt5_ns T5_NS VSS_NS VDD_NS VSS_NS sg13g2_buf_1
xdut_ns PAD_NS REF_NS OUT_NS SEL_NS T0_NS T1_NS T2_NS T3_NS T4_NS T5_NS VDD_NS VSS_NS cotter_guard
xload_ns buffered_ns OUT_NS VDD_NS VSS_NS sg13g2_buf_1

* read the rppd's current on a replica of the secondary whose terminals follow the pad's own
* The controlled sources only sense the pad's nodes, so the replica does not load the zap.
erppd_ns_pad rppd_ns_pad 0 PAD_NS 0 1
vprobe_ns_rppd rppd_ns_pad rppd_ns_head 0
erppd_ns_padp rppd_ns_padp 0 xdut_ns.padp 0 1
erppd_ns_vdd rppd_ns_vdd 0 VDD_NS 0 1
erppd_ns_vss rppd_ns_vss 0 VSS_NS 0 1
.if (mixed_voltage)
xrppd_ns rppd_ns_head rppd_ns_padp rppd_ns_vdd rppd_ns_vss esd_secondary_mv
.else
xrppd_ns rppd_ns_head rppd_ns_padp rppd_ns_vdd rppd_ns_vss esd_secondary
.endif

* ND mode: pad zapped negative, VDD grounded, VSS floating
vnd_ground VDD_ND 0 0
rnd_float VSS_ND 0 1g
cnd_zap zap_nd 0 100p ic=-2000
rnd_zap zap_nd zap_nd_r 1.5k
lnd_zap zap_nd_r PAD_ND 7.5u ic=0
rnd_ref REF_ND VSS_ND 1k
xbsel_nd SEL_ND VSS_ND VDD_ND VSS_ND sg13g2_buf_1
xbt0_nd T0_ND VSS_ND VDD_ND VSS_ND sg13g2_buf_1
xbt1_nd T1_ND VSS_ND VDD_ND VSS_ND sg13g2_buf_1
xbt2_nd T2_ND VSS_ND VDD_ND VSS_ND sg13g2_buf_1
xbt3_nd T3_ND VSS_ND VDD_ND VSS_ND sg13g2_buf_1
xbt4_nd T4_ND VSS_ND VDD_ND VSS_ND sg13g2_buf_1
xbt5_nd T5_ND VSS_ND VDD_ND VSS_ND sg13g2_buf_1
xdut_nd PAD_ND REF_ND OUT_ND SEL_ND T0_ND T1_ND T2_ND T3_ND T4_ND T5_ND VDD_ND VSS_ND cotter_guard
xload_nd buffered_nd OUT_ND VDD_ND VSS_ND sg13g2_buf_1

* read the rppd's current on a replica of the secondary whose terminals follow the pad's own
* The controlled sources only sense the pad's nodes, so the replica does not load the zap.
erppd_nd_pad rppd_nd_pad 0 PAD_ND 0 1
vprobe_nd_rppd rppd_nd_pad rppd_nd_head 0
erppd_nd_padp rppd_nd_padp 0 xdut_nd.padp 0 1
erppd_nd_vdd rppd_nd_vdd 0 VDD_ND 0 1
erppd_nd_vss rppd_nd_vss 0 VSS_ND 0 1
.if (mixed_voltage)
xrppd_nd rppd_nd_head rppd_nd_padp rppd_nd_vdd rppd_nd_vss esd_secondary_mv
.else
xrppd_nd rppd_nd_head rppd_nd_padp rppd_nd_vdd rppd_nd_vss esd_secondary
.endif

.control
set num_threads=1
save v(PAD_NS) v(VDD_NS) v(VSS_NS) v(xdut_ns.padp) v(xdut_ns.inp) i(lns_zap) i(vprobe_ns_rppd)
save v(PAD_ND) v(VDD_ND) v(VSS_ND) v(xdut_nd.padp) v(xdut_nd.inp) i(lnd_zap) i(vprobe_nd_rppd)
tran 0.1n 600n 0 1n uic

* stop when the zap was cut short or a node is missing, as a failed let keeps its old value
if time[length(time) - 1] < 599n
  echo Error: the transient ended before the zap decayed
  quit 1
end
let ns_nodes = 0
let ns_nodes = length(v(xdut_ns.padp)) + length(v(xdut_ns.inp)) + length(i(vprobe_ns_rppd))
let nd_nodes = 0
let nd_nodes = length(v(xdut_nd.padp)) + length(v(xdut_nd.inp)) + length(i(vprobe_nd_rppd))
if ns_nodes * nd_nodes < 1
  echo Error: the receiver gate or the rppd probe is missing in a mode
  quit 1
end

* peak receiver gate from VSS in each mode
let ns_gate_v = max(vecmax(abs(v(xdut_ns.padp) - v(vss_ns))), vecmax(abs(v(xdut_ns.inp) - v(vss_ns))))
let nd_gate_v = max(vecmax(abs(v(xdut_nd.padp) - v(vss_nd))), vecmax(abs(v(xdut_nd.inp) - v(vss_nd))))

* peak rail voltage in ND mode
let nd_rail_v = vecmax(abs(v(vdd_nd) - v(vss_nd)))

* peak current through the secondary's rppd
let ns_rppd_ma = 1000 * vecmax(abs(i(vprobe_ns_rppd)))
let nd_rppd_ma = 1000 * vecmax(abs(i(vprobe_nd_rppd)))

* peak discharge current and pad voltage
let ns_peak_a = vecmax(abs(i(lns_zap)))
let nd_peak_a = vecmax(abs(i(lnd_zap)))
let ns_pad_v = vecmax(abs(v(pad_ns) - v(vss_ns)))
let nd_pad_v = vecmax(abs(v(pad_nd) - v(vss_nd)))

* keep the waveforms from VSS for the datasheet
let ns_pad = v(pad_ns) - v(vss_ns)
let ns_gate = v(xdut_ns.inp) - v(vss_ns)
let nd_pad = v(pad_nd) - v(vss_nd)
let nd_gate = v(xdut_nd.inp) - v(vss_nd)
wrdata hbm.dat ns_pad ns_gate nd_pad nd_gate

print ns_gate_v
print nd_gate_v
print nd_rail_v
print ns_peak_a
print nd_peak_a
print ns_pad_v
print nd_pad_v
print ns_rppd_ma
print nd_rppd_ma
.endc
.end
