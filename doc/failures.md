# Design failures

Each note gives what failed, the run that showed it, the cause and the fix. All runs are schematic runs.

## Ring in the wrong mode without its latch

A ring of skewed inverters with no cross-coupled pairs settled into a mode with the phases 90 degrees apart and at half the frequency (exploratory ring run at typical). The skew inputs alone do not force the two halves of a stage to be complementary. The NMOS latch at a third of the input pair fixes the mode, and the PMOS latch is kept small for speed (`doc/ring_sizing.md`).

## Park devices cannot hold the ring

With EN high and the park asserted, P0 sat at about 0.4 V and N0 at 0.75 V, and the ring began to swing before the release (ring and enable run at typical). A 1 um park NMOS cannot pull P0 below the next stage's trip point against the 20 um skewed pull-up, whose gate P2 is low in the parked pattern. Holding the node would need a park device of about 20 um on every node, which would add 20 fF to each and cost the slow corners more speed. We kept the 1 um and 2 um devices. They make the start asymmetric and repeatable, which is what the start-up needs, and the start-up bench gives 2.6 ns to full swing at typical. The park no longer holds a static pattern, so the release delay only sets when the seed is removed.

## Release delay too long

The first release delay, four long-channel inverters with 4 um MIM loads, released the park 1.7 ns after EN instead of about 0.3 ns (ring and enable run at typical). The MIM loads were cut to 2.5 um and the channels to 0.3 um.

## Bank base too strong

The lowest code ran at 3.82 GHz at fast_cold and 3.95 GHz at fast_hot against at most 3.6 GHz (range bench). The base group was cut from 100 to 80 slices.

## Slow settling after the enable

After the release the period drifted from 208 to 225 ps over 10 ns at typical, and the first phase measurement put the outputs out of order (macro bench). The bank units leave triode as VR falls from VDD and kick VBP by about 11 mV through their Cgd. The cascode gates of the bias also moved, because they hang on 10 to 25 kohm. We decoupled both cascode gate nodes and doubled the VBP reference to 600 uA. At typical the period error from 10 ns after EN is now 0.37 % (start-up bench). The macro bench starts its select windows 5 ns after the release, and the measurement takes each phase against ring node P0, so drift that remains does not enter the phases.

## Noise bench without an AC source

The first noise run aborted, because the input source of the `.noise` analysis had no AC value. It now has `ac 1`.

## Supply pushing and VR

At the code for 4.36 GHz at typical VR was 1.075 V at 1.2 V and 1.015 V at 1.08 V, and the frequency moved 12.7 % over the supply range (supply bench). The ring needs about 1.0 V on VR at 4 GHz with its loads, so the bank leaves saturation at 1.08 V. This is not fixed. It needs a ring that runs at a lower VR for the same frequency, which the slow corners and the power budget both resist.

## Highest code at the slow corners

At 1.08 V the highest code gives 3.43 GHz at slow_cold and 3.44 GHz at slow_hot (range bench), against at least 4.4 GHz. The ring sizing at slow_hot (`doc/ring_sizing.md`) shows no size that reaches 4.4 GHz with the real loads. This is the first recorded attempt on that row.
