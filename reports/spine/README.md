# Spine (designs/spine.toml): what was measured

Issue 2. The smallest time amplifier that runs every step of the flow. It is
not sized to meet the table, and it does not meet it: see `spec/unmet.txt`.
Figures come from the runs of commits 3754acc and b3a40c1 on designs/spine.toml
(`make test`, the short form, and `make`, the full form, for the 32-seed Monte
Carlo and the offset budget), with the flow as it stood then; the default
tile has since moved to designs/core.toml, and no command of today rewrites
this page.

## Sizes (um)

| block | stages | nMOS W | pMOS W | L |
|---|---|---|---|---|
| input buffer | 2 | 0.5 | 1.0 | 0.13 |
| T_off chain | 4 | 0.5 | 1.0 | 0.13 |
| T_d chain, driver / diode load | 2 per loop | 0.5 / 0.5 | 1.0 / 1.0 | 0.13 |
| latch NAND2 | - | 1.0 | 1.0 | 0.13 |
| output inverter (low threshold) | 1 | 0.5 | 0.3 | 0.13 |
| C load | 1 cmim 4 x 4 per latch output (24 fF drawn) | | | |

40 nMOS, 40 pMOS, 4 cmim. Layout 47.46 x 6.39 um = 303 um^2 (limit 4000).

## Gain, pre- and post-layout

| layout | corner | T_d chain | gain_ss | tau_fit_ps | t_off_ps | tau_hand_ps | gain_hand | range_ps | offset_ps | i_avg_ua |
|---|---|---|---|---|---|---|---|---|---|---|
| pre | tt 27 C | in loop | 1.38 | 71.5 | 120.7 | 197.5 | 3.27 | >= 40 | -0.01 | 732 |
| pre | tt 27 C | bypassed | 0.94 | 52.2 | 121.1 | 128.7 | 2.13 | >= 40 | -0.01 | 9 |
| pre | ff -40 C, cap_bcs | in loop | 1.31 | 55.4 | 95.5 | 141.8 | 2.97 | >= 40 | -0.00 | 937 |
| pre | ff -40 C, cap_bcs | bypassed | 0.92 | 40.5 | 95.8 | 90.0 | 1.88 | >= 40 | -0.01 | 8 |
| pre | ss 125 C, cap_wcs | in loop | 1.46 | 97.9 | 153.1 | 252.8 | 3.30 | >= 40 | -0.01 | 563 |
| pre | ss 125 C, cap_wcs | bypassed | 0.98 | 65.8 | 153.5 | 169.6 | 2.21 | >= 40 | -0.01 | 9 |
| post (Magic R+C) | tt 27 C | in loop | 1.06 | - | - | - | - | >= 40 | -0.01 | 730 |

Every sweep is monotonic with one output edge per event, at every corner, pre
and post: the diode-loaded T_d stages gave a smooth transfer, no common-mode
ring, no steps.

![T_out against T_in, pre-layout](t_out_vs_t_in_pre.png)

## Reading it

- The spine works as an arbiter, not yet as an amplifier. At T_in = 0 (tt) the
  early input reaches its latch at 65 ps, the late one at 185 ps (T_off 121 ps);
  the winning latch output has only fallen to 0.9 V by then and the losing one
  never dips below 0.995 V. The decision is made before regeneration starts, so
  with the chain bypassed the gain is 0.94, about one; the T_d chain adds 0.44.
- The hand figure tau = C/gm + T_d from the operating point (gm 266 uS,
  C 36.5 fF, T_d 60 ps, chain gain 0.80 at tt) gives 197 ps against 71.5 ps
  fitted: the log law only holds once T_off is short enough that the later
  input arrives near the balance point. That is the sizing question of the
  full-size core.
- Post-layout the gain falls from 1.38 to 1.06: Magic gives each latch output
  6.7-7.3 fF of wiring (coupling included; 36.5 fF at the node pre-layout) and
  the T_off chain nodes 1.6-2.0 fF each, the chain ends 9.1 fF.
- Offset, Monte Carlo at tt (full form, 32 seeds): sigma 18.6 ps; mismatch on
  the latch NANDs alone 11.2 ps, on the T_d chains alone 11.2 ps. Their RSS is
  15.9 ps, leaving about 9.7 ps to the T_off chains, buffers and output
  inverters (the T_off chain mismatch enters the input one to one).
- Current: the diode-loaded T_d stages draw about 90 uA each, static
  (741 uA static, 732 uA average at 50 MHz; 9 uA with the chain bypassed).

## Layout symmetry

Before the twist of the crossing T_off pair (see the README), the extracted
core had a 27 ps systematic offset: the two chain ends ran on different tracks
and saw 10.9 fF and 5.6 fF of wiring (Magic, C only). With the twist both see 9.1 fF and the
post-layout offset is 0.01 ps.

## Run times

`bash .ci/run` on a fresh clone: 3 min 24 s on 8 cores (3 ngspice processes),
4 min 31 s pinned to 2 cores (`taskset -c 0,1`). On 2 cores: layout 2.5 s,
LVS 12 s, DRC 44 s (full deck, no density), pre-layout benches 160 s,
extraction 0.6 s, post-layout benches 43 s. Full form (`make`): 17 min on
3 ngspice processes, of which the 3 x 32-seed Monte Carlo is most.
