* test: the kit's pw2dn junction alone, reverse-biased at 3 V behind 10 kohm
* The kit's models go in after this title line. As the kit gives it (series resistance 9e-10 ohm), the
* operating point stops on a singular matrix at the anode and then runs on without end; with the series
* resistance at zero, the anode sits at 3 V times 10 kohm over the junction's leakage, near 30 nV.
vwell well 0 3
rbody body 0 10k
xd body well sky130_fd_pr__model__parasitic__diode_pw2dn area=2800 perim=220

.control
set num_threads=1
op
print v(body)
.endc
.end
