# Overload recovery read steady windows as unrecovered

## Failure
The first overload measure took the recovery as the first cycle after the
release from which every 32-cycle window's density lay within one count
(1/32) of the run's steady density. The model at ss_cold and ff_hot then
gave no figure: the windows missed the bound up to the last ones, and the
measure refused a reference that the misses reached into.

## Cause
A window's count is whole, while the reference's is not (20.75 counts at
ss_cold, +0.25 pF), and a second-order loop's windows spread by a count or
more about their mean. In steady operation the windows read 20 to 22 counts
at ss_cold and 9 to 11 against 9.75 at ff_hot, up to 1.25 counts from the
reference, so steady windows counted as unrecovered.

## Fix
A window now counts as recovered within 1.5 counts of the reference: one
count, and half a count for the whole count against the reference's
fraction. Every run of make overload then reads 0 cycles at +-0.6 pF, and the
model's deeper presses read 9 to 36 cycles.
