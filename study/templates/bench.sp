* jetra sign-off bench, transistor runs: @TITLE@
.include "@HEADER@"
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
