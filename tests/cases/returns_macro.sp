# Series wiring lines of a macro netlist, with the three return links and their comments
* ----------------------------------------------------------------------------
* Series wiring of the core
* ----------------------------------------------------------------------------
.param le1  = 6.4p    re1  = 0.059    $ stage 1 bar to pin 3.4 pH, with the link
.param le2  = 4.7p    re2  = 0.037    $ stage 2 bar to pin 1.7 pH, with the link
.param le3  = 13.4p   re3  = 0.024    $ stage 3 bars and end straps 10.4 pH, with the link
.param linl = 20.3p   rinl = 0.374    $ stage 1 base feed, 60 um, centre fed

Re1     E1      e1w     {re1}
Le1     e1w     GND     {le1}
