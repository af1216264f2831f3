# Refresh switches above the on-resistance limit

## Failure
The switch sweep at slow-cold 1.62 V gave 3.3 kOhm for a 5 um lvt
transmission gate. The first common-mode refresh switches (2 um in the first
integrator, 1 um in the second) and the test-pair rest switches (2 um) were
therefore 8 to 16 kOhm, above the 4 kOhm that every switch passing 0.6 to 1.2 V
must meet.

## Fix
All of them are 5 um, the smallest width that meets the limit.
