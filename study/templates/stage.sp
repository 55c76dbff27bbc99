* jetra reference runs: @TITLE@
.lib "@MODELS@" @SECTION@
.temp @TEMPERATURE@
.option @OPTIONS@
@NETLISTS@

* supplies
@SUPPLIES@

* one subcircuit for each case, edge and side state
@FRAGMENTS@

.control
@ANALYSIS@
@MEASURES@
quit
.endc
.end
