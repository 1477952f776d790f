* RANGE OF CODES FOR THE SERVO OVER EVERY CODE
* Included once for each range and iteration, after the converter and the
* fixture. The run's own deck adds the stepped inputs, the run length and one
* code measure a frame.
rinp vinp_bench vinp 1k
rinn vinn_bench vinn 1k

vpd pd_bench 0 0
rpd pd_bench pd 50

* RESET
vrst rst_bench 0 pwl(0 0 95n 0 96n {vdd})
rrst rst_bench rst_n 50

* SIMULATOR SETTINGS
* ngspice takes these from the .spiceinit that signoff writes for the run, and
* the harness checks them against it in every log.
.control
echo "simulator_xtrtol = $xtrtol"
echo "simulator_threads = $num_threads"
.endc
