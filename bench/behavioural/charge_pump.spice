* charge_pump, behavioural stand-in
.subckt charge_pump up up_b dn dn_b cp_en icp0 icp1 icp2 icp3 icp4 ib vctrl vdd vss
bcp vdd vctrl i = (v(cp_en, vss) > 0.9 ? 1 : 0)
+ * 1u*(5 + (v(icp0, vss) > 0.9 ? 1 : 0) + 2*(v(icp1, vss) > 0.9 ? 1 : 0) + 4*(v(icp2, vss) > 0.9 ? 1 : 0)
+ + 8*(v(icp3, vss) > 0.9 ? 1 : 0) + 16*(v(icp4, vss) > 0.9 ? 1 : 0))
+ * (v(up, vss) - v(dn, vss))/v(vdd, vss)
rib vdd ib 50k
.ends charge_pump
