# Measured causes of peer differences

# Each entry names a table by cell, related pin, output edge and table kind,
# and gives one sentence on the cause that a run measured.
namespace eval ::peer {
    variable causes {}
}
