* jetra driver-model playback: @TITLE@
.temp @TEMPERATURE@
.option @OPTIONS@

* one subcircuit for each case, edge and fit, driven through Rd by the fitted source
@FRAGMENTS@

.control
@ANALYSIS@
@MEASURES@
quit
.endc
.end
