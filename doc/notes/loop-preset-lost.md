# Loop started far from its vctrl preset

The first loop run with the transistor pump path and the behavioural ring (bench/loop.py at tt, ring_core and replica_bias as stand-ins) started with vctrl at 6 mV instead of its 0.921 V preset. The loop then pulled in from 690 MHz, slipping cycles for 0.7 µs, and the measurement stopped at the third reference edge because no feedback edge lay within half a period.

The replica stand-in left the ring's bias nets with nothing but their wire capacitance, so the operating point was singular. ngspice fell back from gmin stepping to source stepping, and the .ic values on vctrl and the filter node were lost on the way.

The stand-in now ties each bias net to ground through 1 Mohm, and the bench fails when vctrl at the start of the loop run lies more than 20 mV from its preset. The transistor replica needs starting guesses for its own loops too (see the replica's note on its DC solution), which the bench gives with .nodeset.
