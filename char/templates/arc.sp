* jetra characterisation of @CELL@, @INPUT@ @INPUT_EDGE@ to @OUTPUT@ @OUTPUT_EDGE@
.lib "@MODELS@" @SECTION@
.temp @TEMPERATURE@
.option @OPTIONS@
.include "@NETLIST@"

* supplies and side inputs
@SOURCES@

* switching input, cell and load
vin @INPUT_NODE@ 0 pwl(0 @INPUT_START@ 1 @INPUT_START@)
xdut @PORTS@ @CELL@
cload @OUTPUT_NODE@ 0 1f

.control
@POINTS@
quit
.endc
.end
