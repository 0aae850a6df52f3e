# Output noise

Below about 500 Hz the noise on VBG is flicker noise of the MOS devices that
set the two branch currents. P1 and P2 (sg13_hv_pmos, 20/10 um, two fingers)
and the amplifier's PMOS input pair and NMOS mirror all show up as an
imbalance of the collector currents, which the loop corrects by moving VBG,
just as it does for an offset. Above that corner the output sees the thermal
noise of the rppd string and the shot noise of the npn13G2 groups, at about
188 nV/√Hz, and the 10 pF load and the loop roll it off above 100 kHz.

The specification sets no noise limit. These figures feed the error model and
the datasheet, and like every noise figure of this design they are .noise
estimates at one operating point.

## Figures at typical

The run was the noise deck inside the model bench of `signoff run
signoff/brukaz.toml` in the clean-clone CI run of the five drawn leaves (tt,
3.3 V, 27 C), with every leaf extracted from its layout (X).

| Figure | Result |
|---|---|
| Density at 10 Hz | 1807 nV/√Hz |
| Density at 10 kHz | 188 nV/√Hz |
| Integrated noise, 0.1 to 10 Hz | 14.4 uV rms |
| Integrated noise, 10 Hz to 100 kHz | 57.8 uV rms |

With the first amplifier's NMOS input pair the same deck gave 1763 nV/√Hz at
10 Hz and 13.7 uV rms from 0.1 to 10 Hz (run not recorded).

## Main contributors

ngspice integrated every noise source of the same run over each band
(`python3 tools/noise.py RUNFOLDER --parts` lists them). Shares are of the
output noise power in the band.

| Source | 0.1 to 10 Hz | 10 Hz to 100 kHz |
|---|---|---|
| P1, P2 and their copies (PMOS), flicker | 63.6 % | 2.9 % |
| P1, P2 and their copies (PMOS), thermal | below 1 % | 7.8 % |
| Amplifier input pair and tail (PMOS), flicker | 28.1 % | 1.3 % |
| Amplifier input pair and tail (PMOS), thermal | below 1 % | 6.6 % |
| Amplifier mirror (NMOS), flicker | 7.1 % | below 1 % |
| Amplifier mirror (NMOS), thermal | below 1 % | 2.4 % |
| Core rppd string, thermal | below 1 % | 53.0 % |
| Core npn13G2, shot and base resistance | below 1 % | 24.9 % |

Any cut of the 0.1 to 10 Hz figure must start at P1 and P2, which carry
almost two thirds of it. The cascodes, the start-up block, the follower and the
bench's own resistors add less than 1 % to either band.

## The testbench

bench/noise.sp drives the whole reference as the other benches do: trim code
0 through bench/trim_code0.spice, EN through 1 kOhm to VDD, 10 pF on VBG and
IPTAT into 100 kOhm. The supply is fed through 10 Ohm, whose thermal noise is
the only supply noise in the run.

- The core also has a state with no current, so the operating point starts
  from the nodesets of the AC benches. The deck stops with an error, and
  writes no spectrum, when VBG at the operating point is more than 50 mV from
  1.2 V.
- The deck selects ngspice's Sparse solver. Under KLU the device check's
  .noise runs stopped with "doAnalyses: operation not supported". signoff's
  own initialisation does not select KLU, and the run logs show "Using
  SPARSE 1.3".
- One .noise run from 0.1 Hz to 10 MHz at 20 points a decade writes
  noise.dat (frequency, density in V/√Hz). Two more runs, one for each band,
  keep ngspice's integral of every noise source.
- tools/noise.py reads noise.dat. Densities between points are interpolated
  on log-log axes, and the power density is integrated exactly as a power law
  between points, which is exact for white and 1/f noise on any grid. It
  agrees with ngspice's own integral to 4 digits (14.44 uV in both).

The same deck runs inside the model bench of every `signoff run` at tt, on
the core's netlist with selft=0 on every npn13G2 unit.

## Device check

Before the reference was run, each kind of device was checked on its own
against the textbook density (`signoff sim signoff/brukaz.toml noise_devices
--corner tt`, bench/noise_devices.sp, tt, 27 C, under 1 s). Every noise
current is read through a 0 V source and a 1 Ohm CCVS, and the conductance in
each reference value is the small-signal gain of the same .noise run.

| Device and bias | Read at | Simulated | Expected | Ratio |
|---|---|---|---|---|
| rppd 2/6.2 um, open, 836.2 Ohm | 1 MHz | 3.723 nV/√Hz | 3.723 nV/√Hz (4kTR) | 1.000 |
| rppd 2/6.2 um, 1 V across | 100 MHz | | 4kT/R | 1.003 |
| rppd 2/6.2 um, 1 V across | 1 Hz | | 4kT/R | 756 |
| npn13G2 Nx=1 selft=0, collector, IC = 180 nA | 10 kHz | 240.7 fA/√Hz | 240.5 fA/√Hz (2qIC) | 1.001 |
| npn13G2, base, IB = 0.29 nA | 10 kHz | | 2qIB | 1.09 |
| npn13G2, base | 1 Hz | | 2qIB | 42 |
| sg13_hv_nmos 10/2 um, VGS = 1.0 V, ID = 40 uA, gm = 199 uS | 100 MHz | 1658 fA/√Hz | 4kT·γ·gm | γ = 0.83 |
| sg13_hv_nmos 0.5/0.5 um, fully on, VDS = 0, 298 uS | 100 MHz | | 4kT·gds | 1.003 |
| sg13_hv_pmos 2/0.5 um, fully on as the output gate switch, 359 uS | 100 MHz | | 4kT·gds | 1.002 |

We found no silent or negative noise source in the kit's models:

- rppd (r3_cmc through OSDI) gives its full thermal noise and a flicker term
  that grows with its current. At 1.2 mA the flicker corner is near 0.6 MHz.
  In the core, at 5 uA a branch, the string's flicker noise is 1 % of the
  0.1 to 10 Hz power.
- npn13G2 gives 2qIC at its collector, within 0.1 %. Base-current flicker
  is modelled and only reaches the collector through a base impedance. The
  base is held by a stiff source in this check.
- sg13_hv_nmos is noisy, with a γ of 0.83 in moderate inversion. Its flicker
  noise is still about a third of the thermal power at 1 MHz, so γ is read
  at 100 MHz. Both fully-on switches give 4kT·gds, so the negative switch
  noise seen with another kit does not occur here.

In the per-source listing of ngspice 45, the total line of an OSDI device
(rppd and the PSP MOS) is wrong, up to 400 times too high in this run.
tools/noise.py therefore adds the named sources of each device, and checks
that they add up to the run's total.
