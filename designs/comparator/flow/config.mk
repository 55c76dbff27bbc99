# Registered comparator for the flow on sky130hd
FLOW_SOURCES := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = comparator_registered
export DESIGN_NICKNAME = comparator_registered
export PLATFORM = sky130hd
export VERILOG_FILES = $(FLOW_SOURCES)/../comparator.v $(FLOW_SOURCES)/comparator_registered.v
export SDC_FILE = $(FLOW_SOURCES)/constraint.sdc

# Give the die and core explicitly, since the power grid finds no room for
# its straps on the small core that the utilisation would give
export DIE_AREA = 0 0 100 100
export CORE_AREA = 10 10 90 90
