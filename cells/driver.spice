* Column driver
.subckt driver in col arm vbn_out vddd vss

* Enable from arm, delayed on the rising edge
* The weak pull-down and the gate capacitor enable the driver several ns after arm rises, once
* the comparator has recovered from the threshold step. The strong pull-up disables it at once
* when arm falls.
xarmp armb arm vddd vddd sg13_lv_pmos w=1u l=0.13u
xarmn armb arm vss vss sg13_lv_nmos w=0.15u l=4u $ weak pull-down for the enable delay
xdelay vss armb vss vss sg13_lv_nmos w=1u l=1u $ gate capacitor, about 15 fF

* Gate, NOR of the comparator output and armb
xnorpa pullup in vddd vddd sg13_lv_pmos w=1u l=0.13u
xnorpb gate armb pullup vddd sg13_lv_pmos w=1u l=0.13u
xnorna gate in vss vss sg13_lv_nmos w=0.36u l=0.13u
xnornb gate armb vss vss sg13_lv_nmos w=0.36u l=0.13u

* Current sink
* The source device sits on the column, so it shields the column from the switch's gate edge.
xsource col vbn_out tail vss sg13_lv_nmos w=8u l=2u $ 5 uA, low Vdsat for a column near 0.3 V, long L to match the replica
xswitch tail gate vss vss sg13_lv_nmos w=1u l=0.13u $ a few mV of drop at 5 uA
.ends driver
