* bias_gen, behavioural stand-in
.subckt bias_gen en ib_cp ib_rep vmid vlo vhi vdd vss
bvmid vmid vss v = 0.472*v(vdd, vss)
bvlo vlo vss v = 0.419*v(vdd, vss)
bvhi vhi vss v = 0.524*v(vdd, vss)
bcp ib_cp vss i = 10u*(v(en, vss) > 0.9 ? 1 : 0)
brep ib_rep vss i = 10u*(v(en, vss) > 0.9 ? 1 : 0)
.ends bias_gen
