# Design notes

Design failures met while building Cunris, each with its cause and the fix taken.

## Bias settled too late after the supply ramp
The first current multiplier used L = 1 um NMOS mirrors with a large copy ratio. Their gate charge, fed only by the 100 uA reference, held the pair's base bias near zero for about 3 ns after the ramp. We shortened the gates to 0.25 um and lowered the ratio, so the bias is up within 1 ns.

## Loop capacitor at the replica delayed start-up
A 1.35 pF filter capacitor on the replica node had to be charged by the replica current before the pair could start. It was removed when the loop moved to the tank supply (below).

## Base-bias amplitude loop squegged
The planned loop lowers the pair's base bias as the detector steals reference current. On a tail-less HBT pair with a fixed base bias the large-signal transconductance grows with swing (the average of the exponential rises faster than the swing), so open-loop amplitude against base bias is bistable: no oscillation, or a swing limited only by saturation, with no stable point between. In transient the swing collapsed and restarted with a period of a few nanoseconds, for proportional and integrating versions alike, with emitter RC degeneration and with Nx 1. The envelope grows within about 10 ps, far faster than any loop filter at the replica node.

Fix: the detector now drives a PMOS pass device that feeds the coil's centre tap. Lowering the tank supply limits the collector swing through saturation, which is a monotonic control. This is an architecture change against the plan and is entered in the design review.

## Pair and divider capacitance far above the plan
The plan counted 18 fF per side for the pair and divider. With Lg = 150 pH the pair, Ccoup and Lg present about 57 fF per side at 61 GHz, because the divider's series resonance raises the base capacitance seen from the collector. The tank coil was resized to 104.5 pH differential (not 150 pH) to hold code 3 near 61 GHz.

## Varactor and bank Q
The sg13_lv NMOS varactor reaches a Q of only about 15.5 in inversion at 61 GHz, whatever the gate length, and the bank cell's on-state Q is about 10 at tt with an 8 um switch. Both lower the tank's Rp below the plan's figure, so the start margin rests on the divider's extra negative resistance.
