ring_core with replica_bias, frequency, swing and supply current per band
.include corner.spice
.include cells.spice
.csparam vsup={vdd}

* separate supplies so each cell's current can be read
vring vdd_ring 0 {vdd}
vbias vdd_bias 0 {vdd}

* controls, and the bias_gen sink and divider
ven en_vco 0 {vdd}
iib ib 0 10u
vmd vmid 0 {0.472*vdd}
vctl vctrl 0 0.85
vb0 band0 0 0
vb1 band1 0 0
vb2 band2 0 0
vb3 band3 0 0
vb4 band4 0 0

xbias en_vco ib vctrl band0 band1 band2 band3 band4 vtail vsteer vhead vmid vdd_bias 0 replica_bias
xring i_p i_n q_p q_n vctrl band0 band1 band2 band3 band4 vtail vsteer vhead vmid vdd_ring 0 ring_core

* cml_to_cmos input and 5 fF of wire on every phase
cip i_p 0 15f
cin i_n 0 15f
cqp q_p 0 15f
cqn q_n 0 15f

.ic v(i_p)=1.0

* the operating point of the replica loops can land on a non-physical state
* (rep_out above 20 V at ff_cold), so the loop nodes are seeded
.nodeset v(xbias.rep_rail)=1.3 v(xbias.rep_out)=0.8 v(vtail)=0.7 v(vhead)=1.45

.control
set num_threads=1
option method=trap

* bands at the two ends and the middle of the vctrl window
foreach code 0 8 16 24 31
  let b4 = floor($code/16)
  let b3 = floor(($code - 16*b4)/8)
  let b2 = floor(($code - 16*b4 - 8*b3)/4)
  let b1 = floor(($code - 16*b4 - 8*b3 - 4*b2)/2)
  let b0 = $code - 16*b4 - 8*b3 - 4*b2 - 2*b1
  alter vb0 dc = $&b0*$&vsup
  alter vb1 dc = $&b1*$&vsup
  alter vb2 dc = $&b2*$&vsup
  alter vb3 dc = $&b3*$&vsup
  alter vb4 dc = $&b4*$&vsup
  foreach vc 0.45 0.85 1.25
    alter vctl dc = $vc
    tran 12p 20n 0 12p
    * a failed meas keeps an older value, so the edges start at zero
    let e1 = 0
    let e2 = 0
    let amp = 0
    meas tran e1 when v(i_p)=v(i_n) rise=1 from=8n
    meas tran e2 when v(i_p)=v(i_n) rise=4 from=8n
    meas tran amp pp v(i_p) from=8n

    * a ring resting at balance still crosses on numerical noise
    let freq = 0
    if e2 > e1
      if e1 > 0
        if amp > 0.1
          let freq = 3/(e2 - e1)
        end
      end
    end
    echo "f_band{$code}_vctrl{$vc} = $&freq"

    * every tran opens a new plot, so results are carried in variables
    if $vc = 0.45
      set flo = "$&freq"
    end
    if $vc = 0.85
      set fmid = "$&freq"
      meas tran vhi max v(i_p) from=8n
      meas tran vlo min v(i_p) from=8n
      meas tran vcm avg v(i_p) from=8n
      meas tran iring avg i(vring) from=8n
      meas tran ibias avg i(vbias) from=8n
      let swing = vhi - vlo
      let pring = -iring*vsup
      let pbias = -ibias*vsup
      echo "swing_band{$code} = $&swing"
      echo "cm_band{$code} = $&vcm"
      echo "power_ring_band{$code} = $&pring"
      echo "power_replica_band{$code} = $&pbias"
    end
    if $vc = 1.25
      let fine = 0
      if $fmid > 0
        let fine = (freq - $flo)/$fmid
      end
      echo "fine_band{$code} = $&fine"
    end
  end
end

* gain near vmid on band 10, the one nearest 800 MHz at tt
alter vb0 dc = 0
alter vb1 dc = $&vsup
alter vb2 dc = 0
alter vb3 dc = $&vsup
alter vb4 dc = 0
foreach vc 0.80 0.90
  alter vctl dc = $vc
  tran 12p 20n 0 12p
  let e1 = 0
  let e2 = 0
  let amp = 0
  meas tran e1 when v(i_p)=v(i_n) rise=1 from=8n
  meas tran e2 when v(i_p)=v(i_n) rise=4 from=8n
  meas tran amp pp v(i_p) from=8n
  let freq = 0
  if e2 > e1
    if e1 > 0
      if amp > 0.1
        let freq = 3/(e2 - e1)
      end
    end
  end
  if $vc = 0.80
    set fdown = "$&freq"
  end
end
let kvco = (freq - $fdown)/0.1
echo "kvco_band10 = $&kvco"

* disabled
alter ven dc = 0
op
let ioff_ring = -i(vring)
let ioff_replica = -i(vbias)
echo "current_off_ring = $&ioff_ring"
echo "current_off_replica = $&ioff_replica"
.endc
.end
