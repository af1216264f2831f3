# Summing nodes shorted by a slip in the plate table

## Failure
With the 10 x 10 table of 30 U a side, the planted slip that enters the left
CFB1 unit of the P side as a CINT1 unit drew a layout that Magic's full DRC
passed, but whose extraction joined XP, SP and SN into one net: 31 plates from
XP to OUTN and 30 from XP to OUTP. LVS refused it, but for the short, not for
the slip that it was meant to show.

## Cause
The top level of layout/integrator1.tcl joined each summing-node and top-plate
net to the array exit nearer the OTA's terminal, and took the first exit in x
when the terminal lay left of the centre line. With no XP plate left in the
left half, the array gave XP only its right exit, so the XP jog ran from the
left across the centre line and over the SP and SN wires on the same metal.

## Fix
The top level now takes only an exit on the OTA terminal's own side of the
centre line, and stops with an error ("the array gives XP 0 exits on the
OTA's side") when there is not exactly one. The planted slip moves the right
CFB1 unit of the P side, which leaves an exit on each side, so LVS sees the
slip itself: 39 units of CINT1 and one of CFB1 on the P side.
