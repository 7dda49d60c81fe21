* wetherm model block run, capacitor ratios of the modulator as drawn
* ---------------------------------------------------------------------------
* capacitors.sp    coupling between modulator nets at 1 MHz
* ---------------------------------------------------------------------------

.include @HEADER@

* ---------------------------------------------------------------------------
* Every MIM instance of the modulator, on its own nets
* ---------------------------------------------------------------------------

@CAPACITORS@

* ---------------------------------------------------------------------------
* Each net held at AC ground by its own source, whose current reads the
* coupling from the driven net
* ---------------------------------------------------------------------------

@SOURCES@

.control
set num_threads=1
@RUNS@
.endc
.end
