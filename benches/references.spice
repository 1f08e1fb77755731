* Bench references

* Threshold step, trim step and injection levels
* vth and vtrim are set from the measured charge gain, so that Q(0) and the trim step stay in range.
.param vth=0.69 vtrim=0.032 vcal=0.032
