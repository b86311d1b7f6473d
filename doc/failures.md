# Design failures

Each entry is a failure met while the first circuit was built, with its cause and its fix. Figures are from the schematic, run with `signoff sim signoff/lna.toml BENCH --corner CORNER` unless the entry says otherwise.

## Replica diodes fed from nothing
The first operating point at tt had every bias at zero (I1 of 20 nA). The replica's diodes sat on the VBT, VBCS and VBCC lines, so the IT, IS and IC currents had no path. The diodes now sit on the current inputs, and each bias line is fed from its diode through an rppd.

## Supply rejection of 18 to 22 dB over mismatch
With the first replica, psrr at tt came to 18.1 to 21.6 dB over the 10 samples. Two paths were found by ac runs with ideal bias currents. VBCG hung from VDD through a 1.2 kohm rppd and carried 0.3 V/V of ripple into the CG gate, which the CS stage cancels only in part (an ideal quiet VBCG gave 25.3 dB, a VBCG that follows VDD gave 10 dB). The IC output of the bias generator carries about 145 uA/V of ripple at 100 MHz, which moved VBCC and with it M2's Vds. VBCG is now fed through 20 kohm into its 4 pF decoupling, and VBCC through 10 kohm into 4 pF. The worst sample is now 31.6 dB.

A dummy load returned to VDD, tried as a ripple balance, made the nominal figure worse (27.7 dB against 31.6 dB) and was not kept.

## Replica M2 copy short of headroom at tt
The headroom row read 45 mV at tt, in the M2 copy of the replica, whose Vds follows IC times RQ (0.25 V) against a Vdsat of 0.20 V. RQ was raised to give 0.30 V, which lifted the row to 97 mV at tt.

## Imbalance moved by 0.6 dB with M2's Vds
Raising M2's Vds from 0.25 V to 0.30 V took imbalance_db at tt from 0.00 to -0.60 dB. Near 0.25 V, M2 was close to triode, and its low output resistance had been taking part of its current away from the cascode. IS was cut from 140 to 125 uA (I2 from 7.0 to 6.3 mA), which brought imbalance_db back to -0.10 dB.

## Transients started from the operating point
ngspice solved the operating point of the power, function, startup and headroom decks with the DC value of VDD ("dc value used for op instead of transient time=0 value"), so the transients never saw a power-up. Each of these decks now sets the DC value to zero before the transient, so the supply ramp starts from a dead circuit.

## Common-mode network low at the slow corner
With an exact diode copy of the follower (both at L = 0.5 um), VCM came to 0.246 V at slow, because IF times the rppd falls to about 0.82 of typical there. The diode copy is now drawn at L = 0.13 um with the same finger width and density. Its higher threshold grows at ss and cold, which holds VCM at 0.265 V at slow. This was found with the block's own decks in benches/blocks.

## Open
These failures are not fixed yet and stand in signoff/pending.

- The constant-gm currents spread from 0.61 (slow) to 1.56 (fast) of typical. At fast_low, I2 is 8.8 mA and I2 R2 leaves MC2 in triode (core_headroom -76 mV), and the tail MT is 22 mV into triode.
- The IC output of the bias generator drives a node near 0.95 V, so its PMOS has no headroom at fast_low (-19 mV). VBCC should move lower, so that IC can share the main mirror.
- VBCC is lifted by IC times an rppd, which scales with the bias current, while Vdsat does not. M2's copy has 33 mV at slow, and the MC2 copy, whose drain sits at VBCS, goes into triode at fast (-77 mV).
