* jetra ideal-source runs: @TITLE@
.temp @TEMPERATURE@
.option @OPTIONS@

* one subcircuit for each case and edge, driven through Rd by an exponential
@FRAGMENTS@

.control
@ANALYSIS@
@MEASURES@
quit
.endc
.end
