* Column current-to-voltage converter
.subckt column_converter col hit vcg vbn_col vbp_col vddc vss

* Column sink and common-gate input
xsink col vbn_col vss vss sg13_lv_nmos w=4u l=2u m=8 $ 8 units of 2.5 uA, W/L of 2 for a low Vdsat at a column near 0.31 V
xcg drain vcg col vss sg13_lv_nmos w=40u l=0.18u ng=8 $ 20 to 25 uA near weak inversion for 1/gm under 2.5 kOhm

* Drain load and its copy
xload drain drain vddc vddc sg13_lv_pmos w=64u l=0.7u ng=8 $ diode near weak inversion, L of 0.7 um for low Vsg at slow_cold and little channel-length modulation in the copy
xcopy compare drain vddc vddc sg13_lv_pmos w=64u l=0.7u ng=8 $ 1:1 copy of the common-gate current

* Reference, nominally I_sink + I_hit / 2
* The decision falls at 0.5 to 2.1 uA of column current over the corners, not at half the hit
* current, as a slow ramp of column current on the converter alone shows.
xreference reference vbn_col vss vss sg13_lv_nmos w=4u l=2u m=9 $ 9 units against the sink's 8
xcascode compare vcg reference vss sg13_lv_nmos w=20u l=0.18u ng=4 $ holds the reference drain near the column level, since long sg13_lv NMOS have poor output resistance

* Gate decoupling
* The cascode's drain swing couples into vcg and would move the common-gate current, so vcg is held by 1 pF.
xdecouple vcg vss cap_cmim w=25u l=25u $ 0.94 pF against the cascode's overlap capacitance

* Logic buffer
xgain stage compare vss vss sg13_lv_nmos w=1u l=0.13u $ switches on as the copy wins
xbleed stage vbp_col vddc vddc sg13_lv_pmos w=1u l=1u $ 2 uA load, draws only while a hit is reported
xbuffern hit stage vss vss sg13_lv_nmos w=0.5u l=0.13u $ minimum logic inverter
xbufferp hit stage vddc vddc sg13_lv_pmos w=1u l=0.13u $ twice the NMOS width for even edges
.ends column_converter
