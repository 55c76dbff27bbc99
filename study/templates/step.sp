* jetra step runs: @TITLE@
.temp @TEMPERATURE@
.option @OPTIONS@

* one subcircuit for each case and edge, driven at its driver pin
@FRAGMENTS@

.control
@ANALYSIS@
@MEASURES@
quit
.endc
.end
