# Moved OTA broke its own devices

## Failure
The first build of the whole first integrator failed Magic's full DRC with 190
errors, all inside the OTA: metal1 area and spacing at the switch gate pads,
licon and poly spacing at the pair's dummies, and an n-well without its tap at
the loads. The OTA drawn alone had been clean at two origins.

## Cause
The script drew the OTA at the origin and then moved it under the array with
`select area` and `move` (17.965 um, and 17.97 um in a second try). The moved
selection did not keep the generated device cells and the top cell's paint in
register, so the wiring no longer met the device terminals where it had been
drawn. The same script with the move left out was clean.

## Fix
Nothing is moved after it is drawn. The OTA is drawn first, and the array proc
takes the OTA's centre line as its anchor (`integrator1_array x y centre`) and
places itself about it before any plate is placed.
