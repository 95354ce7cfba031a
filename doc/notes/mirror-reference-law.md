# Mirror peaking with PTAT reference currents

## Seen

With the tile's reference currents rising in proportion to absolute
temperature (benches/references.sp, 0.843 times the rated current at -20 C
and 1.193 times at 85 C), mirror_peaking failed at three corners on the
extracted core. The worst pins were IREF2 with the small source at slow_hot
(1.0 GHz), IREF3 with the small source at fast_hot (1.41 GHz) and IREF3
with the fixture's source at fast_cold, where the 10 MHz value stood 23 %
above the mid-band minimum.

## Cause

The pin stays flat when the series switch's resistance equals the pin's own
low-frequency impedance (Mirror loops that peak with a small source). With PTAT
currents the references' 1/gm is the same at every temperature, but the
switch's gate drive is the IREF pin's voltage, which falls from 0.88 V at
fast_cold to 0.81 V at fast_hot. At those pin voltages one 10 um finger at
L = 0.13 um gives 3011 and 3760 ohm um (mos_ff), and 4050 and 5023 ohm um
at mos_ss, so the switch is 25 % more resistive hot than cold. The 0.93 V
rows of Low-voltage switch MOSFETs show only 5 % of that rise. A scan of an ideal
resistor in series with a switch of half the resistance, on the extracted
netlist, put the best loop resistance of stage 1 at 41.6, 49.4, 48.0, 37.4
and 36.7 ohm at typical, slow_hot, slow_cold, fast_hot and fast_cold, so
the loop must stay flat with temperature and follow the process corner.

## Fix

Each switch is widened and an rppd is placed in series between the IREF pin
and the switch's source, so that the nearly flat rppd carries part of the
loop resistance. The rppd also follows the process corner (res_wcs at the
slow corners, res_bcs at the fast ones).

Widened at L = 0.13 um, stage 3's switch took 841 nA at VCC in the
overvoltage bench at fast_hot, against 550 nA before, and the least IREF3
voltage above VCC at 1 uA fell from 0.0225 to 0.0065 V. The off switch's
weak-inversion current follows its width (3251 pA/um at mos_ff and 85 C,
Low-voltage switch MOSFETs, section 4). Stage 3's switch is therefore at L = 0.2 um, which
leaks 726 pA/um at 12 um fingers for 1.78 times the on-resistance, 2.5
times less for the same resistance. Its fingers are 12 um, because at 10 um
the table's mos_ff -20 C point fell to a transient solve. The devices are
given below.

| Stage | Series switch | Loop rppd, L = 0.5 um | rppd at typical |
|---|---|---|---|
| 1 | 13 fingers of 10 um at L = 0.13 um, 130 um (was 9) | 17 um | 11.8 ohm |
| 2 | 13 fingers of 10 um at L = 0.13 um, 130 um (was 9) | 17 um | 11.8 ohm |
| 3 | 63 fingers of 12 um at L = 0.2 um, 756 um (was 17 of 10 um at 0.13 um) | 14.3 um | 14.0 ohm |

A longer switch rises more with temperature and follows the process less
than one at 0.13 um, so the loop of stage 3 keeps its resistance at the fast
corners only by a larger rppd share. A scan of an ideal resistor in place of
stage 3's switch and rppd, on the extracted netlist, kept IREF3 at or below
1.185 from 20.0 to 24.2 ohm at typical, from 23.7 to above 27 ohm at
slow_hot, from 22.6 to above 27 ohm at slow_cold, from 18.3 to 21.1 ohm at
fast_hot and from 18.5 to 20.4 ohm at fast_cold. The slow corners need
about 1.3 times the fast ones. The L = 0.2 um switch gives 1.13 and the
rppd 1.14, so the width and rppd of stage 3 trade the slow_cold peak (loop
too low, 10 MHz) against the fast_hot peak (loop too high, 1.4 GHz), and the
width trades both against the leakage. Stages 1 and 2 stay at L = 0.13 um,
because their pins met the overvoltage row with 420 nA and a longer switch
would cost their mirror margin in the same way.

Stage 3's 63 fingers are too tall for the band under the drop resistor, so
the switch is drawn as three sections of 21 fingers side by side, each with
its own NWell tie, and the sections' gate bars are joined on Metal1 above
the fingers. Each resistor lies under its switch, between the ground rail
and the PD and VCC lines. The IREF line lands on the pin's Metal3 lane
between the VCC line and the well tie, and a Metal3 strap joins the
resistor's far end to the source bus. Stage 1's IREF line turns on Metal4
over its bias line, so that it stays clear of the Metal4 above the taller
switch.

The three series switches put 1.67 pC on the PD pin when it falls from
1.2 V to 0 (tt, 27 C, the switches alone), against 0.66 pC with stage 3 at
L = 0.13 um and 0.45 pC before the widening.

## Runs

Every figure below is `signoff sim signoff/clevra.toml BENCH --corner
typical,slow_hot,slow_cold,fast_hot,fast_cold --samples 0 -j 2` on the
extracted core, with the PTAT references and the same configuration. The
three drawings are the one that preceded the widening, the one with all
three switches at L = 0.13 um, and the drawing of this note. DRC and LVS
(`signoff run signoff/clevra_core.toml --only drc,lvs`) pass on the
drawing of this note.

The rows of the benches are given below, in the order of the three
drawings.

| Figure | typical | slow_hot | slow_cold | fast_hot | fast_cold |
|---|---|---|---|---|---|
| mirror.peak_ratio | 1.140 / 1.109 / 1.108 | 1.219 / 1.132 / 1.150 | 1.139 / 1.155 / 1.195 | 1.227 / 1.182 / 1.198 | 1.229 / 1.184 / 1.145 |
| overvoltage.over_vcc_v | 0.160 / 0.147 / 0.143 | 0.168 / 0.153 / 0.122 | no value | 0.0225 / 0.0065 / 0.0216 | 0.145 / 0.133 / 0.147 |
| supply.i_pd_ua | 0.0121 / 0.0179 / 0.0163 | 0.0178 / 0.0263 / 0.0417 | 0.00023 / 0.00024 / 0.00026 | 1.135 / 1.686 / 1.387 | 0.0130 / 0.0192 / 0.0131 |
| supply.p_q_mw | 56.17 / 56.17 / 56.17 | 58.17 / 58.17 / 58.18 | 41.81 / 41.81 / 41.81 | 75.59 / 75.59 / 75.59 | 53.83 / 53.83 / 53.83 |
| sparam.s21_27g_db | 18.506 / 18.506 / 18.506 | 16.744 / 16.744 / 16.744 | 18.025 / 18.026 / 18.026 | 18.465 / 18.465 / 18.465 | 19.697 / 19.697 / 19.697 |
| wakeup.t_wake_ns | 12.48 / 12.56 / 12.74 | 11.59 / 11.67 / 12.00 | 17.26 / 17.33 / 17.63 | 8.63 / 8.67 / 8.78 | 13.30 / 13.33 / 13.44 |
| wakeup_gated.t_wake_ns | | | 23.93 / 23.96 / 24.19 | | |

In the drawing of this note the worst mirror figures are IREF3 with the
small source at fast_hot (1.198, 1.41 GHz) and with the fixture's source at
slow_cold (1.195, 10 MHz). IREF1 and IREF2 peak at 1.14 at most. IREF3
takes 536 nA at VCC in power-down at fast_hot, and IREF1 and IREF2 420 nA
(0.0326 V). iref_headroom is 0.1729 V in every drawing, at slow_cold. The
overvoltage post finds no 1 uA point below 0.2 V at slow_cold in any
drawing, and its row is held at fast_hot only. The planted NMOS series
switch of stage 3 still takes the output stage's bias (sparam at typical on
a patched copy, ic3 0.16 mA against 26.7 mA).

## Open

The mirror and overvoltage rows hold with little margin, 1.198 against 1.2
and 0.0216 against 0.02 V. Wider rppds or a wider switch move one against
the other. With the same stage 3 switch and a 14.25 um rppd the peak was
1.199 at fast_hot, and with 72 fingers of 10 um and a 14.75 um rppd
0.023 V but 1.201 at slow_cold (extracted netlist with the switch changed,
not drawn). Fits of the ideal scan give about the same trade at any L from
0.15 to 0.3 um, so a loop at both rows' aims (1.185 and 0.022 V) needs a
resistor that follows the process more than rppd. rhigh does (1.57 from
slow to fast, 0.79 from hot to cold), and the fit puts an L = 0.2 um switch
of 520 um with 11 ohm of rhigh at 1.16 and about 380 nA. An rhigh tried
earlier was extracted by Magic with both ends on the substrate net, and LVS
failed.

Three other fixes were tried on the extracted netlist and not kept. An
rhigh of 104 um for stage 3, with 17 switch fingers of 16 um, gave 1.157
at most, but LVS failed as above. Fingers of 15 and 16 um kept the
switches' height, but the model's operating points at those fingers fell to
a transient solve in the switch table's runs. Tying stage 3's NWell to its
source lowered the switch's resistance and left its power-down leakage
unchanged (843 nA at VCC).
