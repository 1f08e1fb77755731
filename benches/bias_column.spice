* Column converter biases

* Diode replicas fed by bench reference currents
* The common-gate replica stands on a long diode that sets the column level (0.31 to 0.40 V over corners).
* Each reference follows the supply below 0.5 V, so that a supply ramp starts from zero current.
.subckt bias_column vcg vbn_col vbp_col vddc vss
breference_cg vddc vcg i = 5u * min(1, max(0, v(vddc, vss) / 0.5))
xcg_replica vcg vcg level vss sg13_lv_nmos w=10u l=0.18u ng=2 $ quarter of the common-gate device at a quarter of its current
xlevel level level vss vss sg13_lv_nmos w=3u l=2u $ sets the column level, high enough for the sinks at fast_hot

breference_sink vddc vbn_col i = 5u * min(1, max(0, v(vddc, vss) / 0.5))
xsink_replica vbn_col vbn_col vss vss sg13_lv_nmos w=4u l=2u m=2 $ two sink units

xbleed_replica vbp_col vbp_col vddc vddc sg13_lv_pmos w=1u l=1u $ copy of the buffer load
breference_bleed vbp_col vss i = 2u * min(1, max(0, v(vddc, vss) / 0.5))
.ends bias_column
