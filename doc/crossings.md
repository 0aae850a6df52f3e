# Range crossings

The three sign-off corners move process, passives and temperature together. We
also ran the benches once at the crossings that the specification's ranges allow,
outside CI:

```
make crossings
```

tools/crossings.py writes a configuration with the four corners below and every
row of the specification that is not tied to a named corner, with its limit
unchanged. The accuracy row needs the mismatch run and is not part of it.

| Crossing | MOS | rppd | MIM | npn13G2 | VDD | Temp |
|---|---|---|---|---|---|---|
| ss_passive_bcs_cold | ss | bcs | bcs | bcs | 3.0 V | -40 C |
| ff_passive_wcs_hot | ff | wcs | wcs | wcs | 3.0 V | 125 C |
| ff_hot_low | ff | bcs | bcs | bcs | 3.0 V | 125 C |
| ss_passive_mixed_hot | ss | bcs | wcs | wcs | 3.0 V | 125 C |

The op bench also runs each of them at -40 and 125 C and at 3.0 and 3.6 V for
the collector-emitter row.

The run below (`make crossings`, in the clean clone of the CI run with the
five drawn leaves) simulated every leaf from its extracted layout (X), with
the PMOS-input amplifier. It also runs the trim bench, so the configuration
carries the project's trim rows and the 60 dB PSRR goal with their limits.

| Row | Limit | Worst at a crossing | Where |
|---|---|---|---|
| VBG error | ±20 mV | +15.3 mV | ss_passive_mixed_hot |
| Worst VCE | ≤ 1.4 V | 1.14 V | ff_passive_wcs_hot, -40 C, 3.6 V |
| Box TC | ≤ 60 ppm/C | 32.9 ppm/C | ss_passive_mixed_hot |
| DC PSRR | ≥ 45 dB | 63.8 dB | ss_passive_mixed_hot |
| DC PSRR (project goal) | ≥ 60 dB | 63.8 dB | ss_passive_mixed_hot |
| PSRR at 100 kHz (stretch) | ≥ 30 dB | 43.3 dB | ff_passive_wcs_hot |
| VBG settling | ≤ 20 us | 10.8 us | ss_passive_mixed_hot |
| IDD settling | ≤ 20 us | 8.1 us | ss_passive_mixed_hot |
| Phase margin, 10 pF | ≥ 50 deg | 82.8 deg | ff_hot_low |
| Lowest VBG, every start and EN edge, 10 pF and 1 pF | ≥ -50 mV | -2.0 mV | ss_passive_bcs_cold, 1 pF |
| Highest VBG, every start and EN edge, 10 pF and 1 pF | ≤ 1.32 V | 1.240 V | ss_passive_bcs_cold, 1 pF |
| Largest trim step, 3.0 V, -40 and 125 C (project row) | ≤ 4 mV | 1.382 mV | ff_passive_wcs_hot, 125 C |
| Largest trim step, 3.3 V, 27 C (project row) | ≤ 1.2 mV | 1.055 mV | ff_passive_wcs_hot |
| Smallest trim step, 3.3 V, 27 C (project row) | ≥ 0.3 mV | 0.817 mV | ff_passive_wcs_hot |
| Shift of code +31, 3.3 V, 27 C (project row) | ≥ +25 mV | +29.85 mV | ss_passive_bcs_cold |
| Shift of code -31, 3.3 V, 27 C (project row) | ≤ -25 mV | -28.42 mV | ss_passive_bcs_cold |

The settling at ss_passive_mixed_hot is slower than with the NMOS-input
amplifier (10.8 against 8.1 us, the 8.1 us from a run that was not
recorded), because the amplifier's tail starts in
triode while D2 is pulled by the injector and slews OUT more slowly.

Every row holds. The VBG error and the TC are still closest to their limits where
slow MOS meets low-resistance rppd and slow npn13G2 at 125 C. The first
start-up of the schematic took 18.4 us to settle at ss_passive_mixed_hot
(run not recorded), which
led to the start-up that is now in place (doc/failures.md).
