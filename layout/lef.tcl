# ============================================================================
# lef.tcl  --  LEF abstract of clevra_core, written by Magic
# ============================================================================
# make lef runs it with CLEVRA_GDS and CLEVRA_LEF set.

# ----------------------------------------------------------------------------
# Port direction and use
# ----------------------------------------------------------------------------
# The RF nodes where the coils and lines attach are analog inouts. VD1, VD2
# and VO are the filtered supplies that the core hands to the chokes, and E1
# to E3 are the arrays' own emitter returns, so they are power and ground
# pins.
set ports {
    RFIN   input   analog
    INL    inout   analog
    C1     inout   analog
    M1     inout   analog
    C2     inout   analog
    M2     inout   analog
    C3     inout   analog
    OUTL   inout   analog
    RFOUT  output  analog
    VCC    inout   power
    VD1    inout   power
    VD2    inout   power
    VO     inout   power
    GND    inout   ground
    E1     inout   ground
    E2     inout   ground
    E3     inout   ground
    IREF1  input   analog
    IREF2  input   analog
    IREF3  input   analog
    PD     input   signal
}

# ----------------------------------------------------------------------------
# Read the GDS
# ----------------------------------------------------------------------------
proc fail {message} {
    puts stderr "lef.tcl: $message"
    exit 1
}

if {![file readable $::env(CLEVRA_GDS)]} {
    fail "cannot read $::env(CLEVRA_GDS)"
}

# Read-only, so that the kit's cells and PCells keep their layers as drawn.
gds readonly true
gds read $::env(CLEVRA_GDS)
load clevra_core
select top cell

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
set found {}
for {set index [port first]} {$index >= 0 && $index <= [port last]} {incr index} {
    lappend found [port $index name]
}
foreach {name direction use} $ports {
    if {[lsearch -exact $found $name] < 0} {
        fail "clevra_core has no port $name"
    }
    port $name class $direction
    port $name use $use
}
foreach name $found {
    if {[lsearch -exact $ports $name] < 0} {
        fail "port $name has no direction and use here"
    }
}

# ----------------------------------------------------------------------------
# Abstract
# ----------------------------------------------------------------------------
# -hide covers each metal with one obstruction around the pins, and -pinonly
# keeps each pin to its pin shape, where Magic would otherwise declare the
# whole metal under the label.
lef write $::env(CLEVRA_LEF) -hide -pinonly
quit -noprompt
