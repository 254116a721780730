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

* replica of the secondary's rppd at the zap's current
* The bench divides the voltage across the secondary's resistor by this replica's resistance, so the
* product needs no probe between its stages.
irppd_replica 0 RPPD_REPLICA 6m
xrppd_replica RPPD_REPLICA 0 0 rppd w=2u l=1.67u b=0

.control
set num_threads=1
save v(PAD_NS) v(VDD_NS) v(VSS_NS) v(xdut_ns.padp) v(xdut_ns.inp) i(lns_zap)
save v(PAD_ND) v(VDD_ND) v(VSS_ND) v(xdut_nd.padp) v(xdut_nd.inp) i(lnd_zap) v(RPPD_REPLICA)
tran 0.1n 600n 0 1n uic

* stop when the zap was cut short or a node is missing, as a failed let keeps its old value
if time[length(time) - 1] < 599n
  echo Error: the transient ended before the zap decayed
  quit 1
end
let ns_nodes = 0
let ns_nodes = length(v(xdut_ns.padp)) * length(v(xdut_ns.inp))
let nd_nodes = 0
let nd_nodes = length(v(xdut_nd.padp)) * length(v(xdut_nd.inp))
if ns_nodes * nd_nodes < 1
  echo Error: PADP or the receiver gate is missing in a mode
  quit 1
end

* resistance of the rppd replica at the end of the run
let rppd_ohm = 0
let rppd_ohm = v(rppd_replica)[length(time) - 1] / 6m
if rppd_ohm < 1
  echo Error: the rppd replica gives no resistance
  quit 1
end

* peak receiver gate from VSS in each mode
let ns_gate_v = max(vecmax(abs(v(xdut_ns.padp) - v(vss_ns))), vecmax(abs(v(xdut_ns.inp) - v(vss_ns))))
let nd_gate_v = max(vecmax(abs(v(xdut_nd.padp) - v(vss_nd))), vecmax(abs(v(xdut_nd.inp) - v(vss_nd))))

* peak rail voltage in ND mode
let nd_rail_v = vecmax(abs(v(vdd_nd) - v(vss_nd)))

* peak current through the secondary's rppd, from the voltage across it
let ns_rppd_ma = 1000 * vecmax(abs(v(pad_ns) - v(xdut_ns.padp))) / rppd_ohm
let nd_rppd_ma = 1000 * vecmax(abs(v(pad_nd) - v(xdut_nd.padp))) / rppd_ohm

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
print rppd_ohm
print ns_rppd_ma
print nd_rppd_ma
.endc
.end
