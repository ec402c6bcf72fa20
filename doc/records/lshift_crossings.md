# Level shifter crossings

The level shifter (subcircuit lshift in spice/lshift.sp) was simulated from its schematic netlist with ngspice 45 and the corner models of ihp-sg13g2. No layout exists yet, so no figure below comes from an extracted netlist. Every row is one run of a copy of benches/lshift.sp or benches/lshift_powerup.sp, made in a scratch folder with these edits:

- both `.lib cornerMOShv.lib mos_tt` and `.lib cornerMOSlv.lib mos_tt` set to the process shown,
- `.lib cornerRES.lib res_typ` and `.lib cornerCAP.lib cap_typ` set to wcs with ss, bcs with ff and typ otherwise,
- `.param vdd`, `.param dvdd` and, in the power-up deck, `.param ramp` set to the values shown,
- a `.temp` line added after `.param dvdd`,
- `.include ../spice/lshift.sp` replaced by the absolute path of the same file.

Each copy was run as `ngspice -b deck.sp` with PDK=ihp-sg13g2, in a folder that holds the kit's .spiceinit with `set num_threads=1` appended. The Deck change column lists the edits of each row. One run of benches/lshift.sp takes 8.5 to 10.8 s of CPU time and one power-up run 0.9 to 4.1 s.

## Pass limits

A main-bench row passes when pulldown_ratio is at least 2 and, at ss, -40 C and DVDD 1.08 V, the slower of tplh_ns and tphl_ns is at most 10 ns with AVDD 3.0 V and at most 20 ns with AVDD 3.6 V. Other main-bench rows carry no delay limit. A power-up row passes when out_v and out_on_v are below 0.1 V and outb_v and outb_on_v are within 0.1 V of AVDD.

In the power-up deck, DVDD and IN stay at 0 V while AVDD ramps, and out_v and outb_v are read 1.9 us after the ramp ends. DVDD then rises to 1.2 V in 100 ns with IN still low, and out_on_v and outb_on_v are read 0.8 us later. rise_pulldown_ua and rise_pullup_ua are the two currents of the IN-side fight from which pulldown_ratio is formed. The static currents are averages over 45 ns windows that start at least 140 ns after the last input edge.

## Runs beyond the requirements

The last 23 rows were not required. Five use a 100 ns AVDD ramp. The others use a netlist copy in which xmp2 was widened to 0.8 um or 1.5 um, so the pull-up that favours the wrong power-up state is stronger than its partner, or in which the keeper xmn5 was removed. Without the keeper the latch settles with both latch nodes high and OUT and OUTB both near 0 V, so those rows fail. They are kept because they show that the keeper sets the power-up state.

## Runs not made

- tt at -40 C and 85 C, sf and fs at 27 C, and DVDD 1.32 V apart from ff at 85 C, on the main bench.
- AVDD 3.0 V on the main bench apart from ss at -40 C.
- Mismatch or Monte Carlo runs (the kit's mismatch and statistical sections were not used).
- Power-up with DVDD present before AVDD, or with IN high.
- The project sign-off on these decks.

## Results

| Deck | Process | Temp (C) | DVDD (V) | AVDD (V) | Ramp | tplh_ns | tphl_ns | iavdd_static_na | idvdd_static_na | pulldown_ratio | rise_pulldown_ua | rise_pullup_ua | out_v | outb_v | out_on_v | outb_on_v | Deck change | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| lshift | tt | 27 | 1.2 | 3.3 | - | 0.719 | 3.73 | 0.00261 | 0.0454 | 13.7 | 314 | 23 | - | - | - | - | mos_tt, res_typ, cap_typ, vdd=3.3, dvdd=1.2, .temp 27 | pass |
| lshift | ss | -40 | 1.08 | 3.6 | - | 1.12 | 3.47 | 2.94e-05 | 0.0023 | 5.17 | 159 | 30.7 | - | - | - | - | mos_ss, res_wcs, cap_wcs, vdd=3.6, dvdd=1.08, .temp -40 | pass |
| lshift | ss | -40 | 1.08 | 3.0 | - | 1.1 | 3.98 | 1.67e-05 | 0.0023 | 7.33 | 153 | 20.9 | - | - | - | - | mos_ss, res_wcs, cap_wcs, vdd=3.0, dvdd=1.08, .temp -40 | pass |
| lshift | ss | 85 | 1.08 | 3.6 | - | 1.26 | 4.7 | 0.0194 | 0.0562 | 6.47 | 138 | 21.3 | - | - | - | - | mos_ss, res_wcs, cap_wcs, vdd=3.6, dvdd=1.08, .temp 85 | pass |
| lshift | ff | -40 | 1.08 | 3.6 | - | 0.59 | 2.68 | 0.0115 | 0.0255 | 8.93 | 328 | 36.7 | - | - | - | - | mos_ff, res_bcs, cap_bcs, vdd=3.6, dvdd=1.08, .temp -40 | pass |
| lshift | ff | 85 | 1.08 | 3.6 | - | 0.71 | 3.78 | 0.386 | 3.54 | 10.1 | 256 | 25.3 | - | - | - | - | mos_ff, res_bcs, cap_bcs, vdd=3.6, dvdd=1.08, .temp 85 | pass |
| lshift | ff | 85 | 1.32 | 3.6 | - | 0.534 | 3.62 | 0.386 | 4.25 | 19.3 | 488 | 25.3 | - | - | - | - | mos_ff, res_bcs, cap_bcs, vdd=3.6, dvdd=1.32, .temp 85 | pass |
| lshift | sf | -40 | 1.08 | 3.6 | - | 0.84 | 3.08 | 0.00225 | 0.013 | 5.49 | 194 | 35.3 | - | - | - | - | mos_sf, res_typ, cap_typ, vdd=3.6, dvdd=1.08, .temp -40 | pass |
| lshift | sf | 85 | 1.08 | 3.6 | - | 0.964 | 4.24 | 0.104 | 1.39 | 6.7 | 163 | 24.3 | - | - | - | - | mos_sf, res_typ, cap_typ, vdd=3.6, dvdd=1.08, .temp 85 | pass |
| lshift | fs | -40 | 1.08 | 3.6 | - | 0.785 | 2.97 | 5.73e-05 | 0.00497 | 8.61 | 278 | 32.3 | - | - | - | - | mos_fs, res_typ, cap_typ, vdd=3.6, dvdd=1.08, .temp -40 | pass |
| lshift | fs | 85 | 1.08 | 3.6 | - | 0.926 | 4.15 | 0.114 | 0.334 | 9.92 | 222 | 22.4 | - | - | - | - | mos_fs, res_typ, cap_typ, vdd=3.6, dvdd=1.08, .temp 85 | pass |
| lshift_powerup | tt | -40 | 1.2 | 3.6 | 1u | - | - | - | - | - | - | - | 1.41e-10 | 3.6 | 1.4e-10 | 3.6 | mos_tt, res_typ, cap_typ, vdd=3.6, dvdd=1.2, .temp -40, ramp=1u | pass |
| lshift_powerup | tt | -40 | 1.2 | 3.6 | 10u | - | - | - | - | - | - | - | 1.41e-10 | 3.6 | 1.4e-10 | 3.6 | mos_tt, res_typ, cap_typ, vdd=3.6, dvdd=1.2, .temp -40, ramp=10u | pass |
| lshift_powerup | tt | -40 | 1.2 | 3.0 | 1u | - | - | - | - | - | - | - | 2.35e-11 | 3 | 2.22e-11 | 3 | mos_tt, res_typ, cap_typ, vdd=3.0, dvdd=1.2, .temp -40, ramp=1u | pass |
| lshift_powerup | tt | -40 | 1.2 | 3.0 | 10u | - | - | - | - | - | - | - | 2.3e-11 | 3 | 2.22e-11 | 3 | mos_tt, res_typ, cap_typ, vdd=3.0, dvdd=1.2, .temp -40, ramp=10u | pass |
| lshift_powerup | tt | 27 | 1.2 | 3.6 | 1u | - | - | - | - | - | - | - | 1.25e-09 | 3.6 | 1.25e-09 | 3.6 | mos_tt, res_typ, cap_typ, vdd=3.6, dvdd=1.2, .temp 27, ramp=1u | pass |
| lshift_powerup | tt | 27 | 1.2 | 3.6 | 10u | - | - | - | - | - | - | - | 1.25e-09 | 3.6 | 1.25e-09 | 3.6 | mos_tt, res_typ, cap_typ, vdd=3.6, dvdd=1.2, .temp 27, ramp=10u | pass |
| lshift_powerup | tt | 27 | 1.2 | 3.0 | 1u | - | - | - | - | - | - | - | 4.52e-10 | 3 | 4.49e-10 | 3 | mos_tt, res_typ, cap_typ, vdd=3.0, dvdd=1.2, .temp 27, ramp=1u | pass |
| lshift_powerup | tt | 27 | 1.2 | 3.0 | 10u | - | - | - | - | - | - | - | 4.5e-10 | 3 | 4.49e-10 | 3 | mos_tt, res_typ, cap_typ, vdd=3.0, dvdd=1.2, .temp 27, ramp=10u | pass |
| lshift_powerup | tt | 85 | 1.2 | 3.6 | 1u | - | - | - | - | - | - | - | 2.18e-08 | 3.6 | 2.18e-08 | 3.6 | mos_tt, res_typ, cap_typ, vdd=3.6, dvdd=1.2, .temp 85, ramp=1u | pass |
| lshift_powerup | tt | 85 | 1.2 | 3.6 | 10u | - | - | - | - | - | - | - | 2.18e-08 | 3.6 | 2.18e-08 | 3.6 | mos_tt, res_typ, cap_typ, vdd=3.6, dvdd=1.2, .temp 85, ramp=10u | pass |
| lshift_powerup | tt | 85 | 1.2 | 3.0 | 1u | - | - | - | - | - | - | - | 1.81e-08 | 3 | 1.81e-08 | 3 | mos_tt, res_typ, cap_typ, vdd=3.0, dvdd=1.2, .temp 85, ramp=1u | pass |
| lshift_powerup | tt | 85 | 1.2 | 3.0 | 10u | - | - | - | - | - | - | - | 1.81e-08 | 3 | 1.81e-08 | 3 | mos_tt, res_typ, cap_typ, vdd=3.0, dvdd=1.2, .temp 85, ramp=10u | pass |
| lshift_powerup | ss | -40 | 1.2 | 3.6 | 1u | - | - | - | - | - | - | - | 3.41e-12 | 3.6 | 2.17e-12 | 3.6 | mos_ss, res_wcs, cap_wcs, vdd=3.6, dvdd=1.2, .temp -40, ramp=1u | pass |
| lshift_powerup | ss | -40 | 1.2 | 3.6 | 10u | - | - | - | - | - | - | - | 2.98e-12 | 3.6 | 2.18e-12 | 3.6 | mos_ss, res_wcs, cap_wcs, vdd=3.6, dvdd=1.2, .temp -40, ramp=10u | pass |
| lshift_powerup | ss | -40 | 1.2 | 3.0 | 1u | - | - | - | - | - | - | - | 2.71e-12 | 3 | 1.3e-12 | 3 | mos_ss, res_wcs, cap_wcs, vdd=3.0, dvdd=1.2, .temp -40, ramp=1u | pass |
| lshift_powerup | ss | -40 | 1.2 | 3.0 | 10u | - | - | - | - | - | - | - | 2.17e-12 | 3 | 1.3e-12 | 3 | mos_ss, res_wcs, cap_wcs, vdd=3.0, dvdd=1.2, .temp -40, ramp=10u | pass |
| lshift_powerup | ss | 27 | 1.2 | 3.6 | 1u | - | - | - | - | - | - | - | 7.66e-11 | 3.6 | 7.41e-11 | 3.6 | mos_ss, res_wcs, cap_wcs, vdd=3.6, dvdd=1.2, .temp 27, ramp=1u | pass |
| lshift_powerup | ss | 27 | 1.2 | 3.6 | 10u | - | - | - | - | - | - | - | 7.55e-11 | 3.6 | 7.41e-11 | 3.6 | mos_ss, res_wcs, cap_wcs, vdd=3.6, dvdd=1.2, .temp 27, ramp=10u | pass |
| lshift_powerup | ss | 27 | 1.2 | 3.0 | 1u | - | - | - | - | - | - | - | 5.83e-11 | 3 | 5.54e-11 | 3 | mos_ss, res_wcs, cap_wcs, vdd=3.0, dvdd=1.2, .temp 27, ramp=1u | pass |
| lshift_powerup | ss | 27 | 1.2 | 3.0 | 10u | - | - | - | - | - | - | - | 5.7e-11 | 3 | 5.54e-11 | 3 | mos_ss, res_wcs, cap_wcs, vdd=3.0, dvdd=1.2, .temp 27, ramp=10u | pass |
| lshift_powerup | ss | 85 | 1.2 | 3.6 | 1u | - | - | - | - | - | - | - | 5.75e-09 | 3.6 | 5.75e-09 | 3.6 | mos_ss, res_wcs, cap_wcs, vdd=3.6, dvdd=1.2, .temp 85, ramp=1u | pass |
| lshift_powerup | ss | 85 | 1.2 | 3.6 | 10u | - | - | - | - | - | - | - | 5.75e-09 | 3.6 | 5.75e-09 | 3.6 | mos_ss, res_wcs, cap_wcs, vdd=3.6, dvdd=1.2, .temp 85, ramp=10u | pass |
| lshift_powerup | ss | 85 | 1.2 | 3.0 | 1u | - | - | - | - | - | - | - | 5.54e-09 | 3 | 5.54e-09 | 3 | mos_ss, res_wcs, cap_wcs, vdd=3.0, dvdd=1.2, .temp 85, ramp=1u | pass |
| lshift_powerup | ss | 85 | 1.2 | 3.0 | 10u | - | - | - | - | - | - | - | 5.54e-09 | 3 | 5.54e-09 | 3 | mos_ss, res_wcs, cap_wcs, vdd=3.0, dvdd=1.2, .temp 85, ramp=10u | pass |
| lshift_powerup | ff | -40 | 1.2 | 3.6 | 1u | - | - | - | - | - | - | - | 3.6e-09 | 3.6 | 3.6e-09 | 3.6 | mos_ff, res_bcs, cap_bcs, vdd=3.6, dvdd=1.2, .temp -40, ramp=1u | pass |
| lshift_powerup | ff | -40 | 1.2 | 3.6 | 10u | - | - | - | - | - | - | - | 3.6e-09 | 3.6 | 3.6e-09 | 3.6 | mos_ff, res_bcs, cap_bcs, vdd=3.6, dvdd=1.2, .temp -40, ramp=10u | pass |
| lshift_powerup | ff | -40 | 1.2 | 3.0 | 1u | - | - | - | - | - | - | - | 1.04e-09 | 3 | 1.04e-09 | 3 | mos_ff, res_bcs, cap_bcs, vdd=3.0, dvdd=1.2, .temp -40, ramp=1u | pass |
| lshift_powerup | ff | -40 | 1.2 | 3.0 | 10u | - | - | - | - | - | - | - | 1.04e-09 | 3 | 1.04e-09 | 3 | mos_ff, res_bcs, cap_bcs, vdd=3.0, dvdd=1.2, .temp -40, ramp=10u | pass |
| lshift_powerup | ff | 27 | 1.2 | 3.6 | 1u | - | - | - | - | - | - | - | 1.28e-08 | 3.6 | 1.28e-08 | 3.6 | mos_ff, res_bcs, cap_bcs, vdd=3.6, dvdd=1.2, .temp 27, ramp=1u | pass |
| lshift_powerup | ff | 27 | 1.2 | 3.6 | 10u | - | - | - | - | - | - | - | 1.28e-08 | 3.6 | 1.28e-08 | 3.6 | mos_ff, res_bcs, cap_bcs, vdd=3.6, dvdd=1.2, .temp 27, ramp=10u | pass |
| lshift_powerup | ff | 27 | 1.2 | 3.0 | 1u | - | - | - | - | - | - | - | 5.23e-09 | 3 | 5.23e-09 | 3 | mos_ff, res_bcs, cap_bcs, vdd=3.0, dvdd=1.2, .temp 27, ramp=1u | pass |
| lshift_powerup | ff | 27 | 1.2 | 3.0 | 10u | - | - | - | - | - | - | - | 5.23e-09 | 3 | 5.23e-09 | 3 | mos_ff, res_bcs, cap_bcs, vdd=3.0, dvdd=1.2, .temp 27, ramp=10u | pass |
| lshift_powerup | ff | 85 | 1.2 | 3.6 | 1u | - | - | - | - | - | - | - | 8.66e-08 | 3.6 | 8.66e-08 | 3.6 | mos_ff, res_bcs, cap_bcs, vdd=3.6, dvdd=1.2, .temp 85, ramp=1u | pass |
| lshift_powerup | ff | 85 | 1.2 | 3.6 | 10u | - | - | - | - | - | - | - | 8.66e-08 | 3.6 | 8.66e-08 | 3.6 | mos_ff, res_bcs, cap_bcs, vdd=3.6, dvdd=1.2, .temp 85, ramp=10u | pass |
| lshift_powerup | ff | 85 | 1.2 | 3.0 | 1u | - | - | - | - | - | - | - | 6.92e-08 | 3 | 6.92e-08 | 3 | mos_ff, res_bcs, cap_bcs, vdd=3.0, dvdd=1.2, .temp 85, ramp=1u | pass |
| lshift_powerup | ff | 85 | 1.2 | 3.0 | 10u | - | - | - | - | - | - | - | 6.92e-08 | 3 | 6.92e-08 | 3 | mos_ff, res_bcs, cap_bcs, vdd=3.0, dvdd=1.2, .temp 85, ramp=10u | pass |
| lshift_powerup | sf | -40 | 1.2 | 3.6 | 1u | - | - | - | - | - | - | - | 7.8e-10 | 3.6 | 7.79e-10 | 3.6 | mos_sf, res_typ, cap_typ, vdd=3.6, dvdd=1.2, .temp -40, ramp=1u | pass |
| lshift_powerup | sf | -40 | 1.2 | 3.6 | 10u | - | - | - | - | - | - | - | 7.79e-10 | 3.6 | 7.79e-10 | 3.6 | mos_sf, res_typ, cap_typ, vdd=3.6, dvdd=1.2, .temp -40, ramp=10u | pass |
| lshift_powerup | sf | -40 | 1.2 | 3.0 | 1u | - | - | - | - | - | - | - | 1.65e-10 | 3 | 1.64e-10 | 3 | mos_sf, res_typ, cap_typ, vdd=3.0, dvdd=1.2, .temp -40, ramp=1u | pass |
| lshift_powerup | sf | -40 | 1.2 | 3.0 | 10u | - | - | - | - | - | - | - | 1.64e-10 | 3 | 1.64e-10 | 3 | mos_sf, res_typ, cap_typ, vdd=3.0, dvdd=1.2, .temp -40, ramp=10u | pass |
| lshift_powerup | sf | 27 | 1.2 | 3.6 | 1u | - | - | - | - | - | - | - | 4.31e-09 | 3.6 | 4.3e-09 | 3.6 | mos_sf, res_typ, cap_typ, vdd=3.6, dvdd=1.2, .temp 27, ramp=1u | pass |
| lshift_powerup | sf | 27 | 1.2 | 3.6 | 10u | - | - | - | - | - | - | - | 4.31e-09 | 3.6 | 4.3e-09 | 3.6 | mos_sf, res_typ, cap_typ, vdd=3.6, dvdd=1.2, .temp 27, ramp=10u | pass |
| lshift_powerup | sf | 27 | 1.2 | 3.0 | 1u | - | - | - | - | - | - | - | 1.58e-09 | 3 | 1.57e-09 | 3 | mos_sf, res_typ, cap_typ, vdd=3.0, dvdd=1.2, .temp 27, ramp=1u | pass |
| lshift_powerup | sf | 27 | 1.2 | 3.0 | 10u | - | - | - | - | - | - | - | 1.58e-09 | 3 | 1.57e-09 | 3 | mos_sf, res_typ, cap_typ, vdd=3.0, dvdd=1.2, .temp 27, ramp=10u | pass |
| lshift_powerup | sf | 85 | 1.2 | 3.6 | 1u | - | - | - | - | - | - | - | 4.61e-08 | 3.6 | 4.61e-08 | 3.6 | mos_sf, res_typ, cap_typ, vdd=3.6, dvdd=1.2, .temp 85, ramp=1u | pass |
| lshift_powerup | sf | 85 | 1.2 | 3.6 | 10u | - | - | - | - | - | - | - | 4.61e-08 | 3.6 | 4.61e-08 | 3.6 | mos_sf, res_typ, cap_typ, vdd=3.6, dvdd=1.2, .temp 85, ramp=10u | pass |
| lshift_powerup | sf | 85 | 1.2 | 3.0 | 1u | - | - | - | - | - | - | - | 3.73e-08 | 3 | 3.73e-08 | 3 | mos_sf, res_typ, cap_typ, vdd=3.0, dvdd=1.2, .temp 85, ramp=1u | pass |
| lshift_powerup | sf | 85 | 1.2 | 3.0 | 10u | - | - | - | - | - | - | - | 3.73e-08 | 3 | 3.73e-08 | 3 | mos_sf, res_typ, cap_typ, vdd=3.0, dvdd=1.2, .temp 85, ramp=10u | pass |
| lshift_powerup | fs | -40 | 1.2 | 3.6 | 1u | - | - | - | - | - | - | - | 1.38e-11 | 3.6 | 1.13e-11 | 3.6 | mos_fs, res_typ, cap_typ, vdd=3.6, dvdd=1.2, .temp -40, ramp=1u | pass |
| lshift_powerup | fs | -40 | 1.2 | 3.6 | 10u | - | - | - | - | - | - | - | 1.28e-11 | 3.6 | 1.13e-11 | 3.6 | mos_fs, res_typ, cap_typ, vdd=3.6, dvdd=1.2, .temp -40, ramp=10u | pass |
| lshift_powerup | fs | -40 | 1.2 | 3.0 | 1u | - | - | - | - | - | - | - | 4.47e-12 | 3 | 2.11e-12 | 3 | mos_fs, res_typ, cap_typ, vdd=3.0, dvdd=1.2, .temp -40, ramp=1u | pass |
| lshift_powerup | fs | -40 | 1.2 | 3.0 | 10u | - | - | - | - | - | - | - | 3.47e-12 | 3 | 2.11e-12 | 3 | mos_fs, res_typ, cap_typ, vdd=3.0, dvdd=1.2, .temp -40, ramp=10u | pass |
| lshift_powerup | fs | 27 | 1.2 | 3.6 | 1u | - | - | - | - | - | - | - | 2.45e-10 | 3.6 | 2.41e-10 | 3.6 | mos_fs, res_typ, cap_typ, vdd=3.6, dvdd=1.2, .temp 27, ramp=1u | pass |
| lshift_powerup | fs | 27 | 1.2 | 3.6 | 10u | - | - | - | - | - | - | - | 2.43e-10 | 3.6 | 2.41e-10 | 3.6 | mos_fs, res_typ, cap_typ, vdd=3.6, dvdd=1.2, .temp 27, ramp=10u | pass |
| lshift_powerup | fs | 27 | 1.2 | 3.0 | 1u | - | - | - | - | - | - | - | 1.27e-10 | 3 | 1.23e-10 | 3 | mos_fs, res_typ, cap_typ, vdd=3.0, dvdd=1.2, .temp 27, ramp=1u | pass |
| lshift_powerup | fs | 27 | 1.2 | 3.0 | 10u | - | - | - | - | - | - | - | 1.25e-10 | 3 | 1.23e-10 | 3 | mos_fs, res_typ, cap_typ, vdd=3.0, dvdd=1.2, .temp 27, ramp=10u | pass |
| lshift_powerup | fs | 85 | 1.2 | 3.6 | 1u | - | - | - | - | - | - | - | 9.89e-09 | 3.6 | 9.88e-09 | 3.6 | mos_fs, res_typ, cap_typ, vdd=3.6, dvdd=1.2, .temp 85, ramp=1u | pass |
| lshift_powerup | fs | 85 | 1.2 | 3.6 | 10u | - | - | - | - | - | - | - | 9.88e-09 | 3.6 | 9.88e-09 | 3.6 | mos_fs, res_typ, cap_typ, vdd=3.6, dvdd=1.2, .temp 85, ramp=10u | pass |
| lshift_powerup | fs | 85 | 1.2 | 3.0 | 1u | - | - | - | - | - | - | - | 9.02e-09 | 3 | 9.01e-09 | 3 | mos_fs, res_typ, cap_typ, vdd=3.0, dvdd=1.2, .temp 85, ramp=1u | pass |
| lshift_powerup | fs | 85 | 1.2 | 3.0 | 10u | - | - | - | - | - | - | - | 9.01e-09 | 3 | 9.01e-09 | 3 | mos_fs, res_typ, cap_typ, vdd=3.0, dvdd=1.2, .temp 85, ramp=10u | pass |
| lshift_powerup | tt | 27 | 1.2 | 3.6 | 100n | - | - | - | - | - | - | - | 1.25e-09 | 3.6 | 1.25e-09 | 3.6 | mos_tt, res_typ, cap_typ, vdd=3.6, dvdd=1.2, .temp 27, ramp=100n | pass |
| lshift_powerup | ss | -40 | 1.2 | 3.6 | 100n | - | - | - | - | - | - | - | 3.49e-12 | 3.6 | 2.17e-12 | 3.6 | mos_ss, res_wcs, cap_wcs, vdd=3.6, dvdd=1.2, .temp -40, ramp=100n | pass |
| lshift_powerup | ss | -40 | 1.2 | 3.6 | 1u | - | - | - | - | - | - | - | 0.151 | 1.71e-10 | 1.94e-12 | 3.6 | mos_ss, res_wcs, cap_wcs, vdd=3.6, dvdd=1.2, .temp -40, ramp=1u, netlist xmn5 removed | fail |
| lshift_powerup | ss | -40 | 1.2 | 3.6 | 1u | - | - | - | - | - | - | - | 3.41e-12 | 3.6 | 2.17e-12 | 3.6 | mos_ss, res_wcs, cap_wcs, vdd=3.6, dvdd=1.2, .temp -40, ramp=1u, netlist xmp2 w=0.8u | pass |
| lshift_powerup | ss | -40 | 1.2 | 3.6 | 1u | - | - | - | - | - | - | - | 3.41e-12 | 3.6 | 2.17e-12 | 3.6 | mos_ss, res_wcs, cap_wcs, vdd=3.6, dvdd=1.2, .temp -40, ramp=1u, netlist xmp2 w=1.5u | pass |
| lshift_powerup | ss | -40 | 1.2 | 3.6 | 10u | - | - | - | - | - | - | - | 0.178 | 1.33e-10 | 2.11e-12 | 3.6 | mos_ss, res_wcs, cap_wcs, vdd=3.6, dvdd=1.2, .temp -40, ramp=10u, netlist xmn5 removed | fail |
| lshift_powerup | ss | -40 | 1.2 | 3.6 | 10u | - | - | - | - | - | - | - | 2.98e-12 | 3.6 | 2.17e-12 | 3.6 | mos_ss, res_wcs, cap_wcs, vdd=3.6, dvdd=1.2, .temp -40, ramp=10u, netlist xmp2 w=0.8u | pass |
| lshift_powerup | ff | 85 | 1.2 | 3.6 | 100n | - | - | - | - | - | - | - | 8.66e-08 | 3.6 | 8.66e-08 | 3.6 | mos_ff, res_bcs, cap_bcs, vdd=3.6, dvdd=1.2, .temp 85, ramp=100n | pass |
| lshift_powerup | ff | 85 | 1.2 | 3.6 | 1u | - | - | - | - | - | - | - | 0.21 | 8.66e-08 | 8.66e-08 | 3.6 | mos_ff, res_bcs, cap_bcs, vdd=3.6, dvdd=1.2, .temp 85, ramp=1u, netlist xmn5 removed | fail |
| lshift_powerup | ff | 85 | 1.2 | 3.6 | 1u | - | - | - | - | - | - | - | 8.66e-08 | 3.6 | 8.66e-08 | 3.6 | mos_ff, res_bcs, cap_bcs, vdd=3.6, dvdd=1.2, .temp 85, ramp=1u, netlist xmp2 w=0.8u | pass |
| lshift_powerup | ff | 85 | 1.2 | 3.6 | 1u | - | - | - | - | - | - | - | 8.66e-08 | 3.6 | 8.66e-08 | 3.6 | mos_ff, res_bcs, cap_bcs, vdd=3.6, dvdd=1.2, .temp 85, ramp=1u, netlist xmp2 w=1.5u | pass |
| lshift_powerup | ff | 85 | 1.2 | 3.6 | 10u | - | - | - | - | - | - | - | 0.224 | 8.66e-08 | 8.66e-08 | 3.6 | mos_ff, res_bcs, cap_bcs, vdd=3.6, dvdd=1.2, .temp 85, ramp=10u, netlist xmn5 removed | fail |
| lshift_powerup | ff | 85 | 1.2 | 3.6 | 10u | - | - | - | - | - | - | - | 8.66e-08 | 3.6 | 8.66e-08 | 3.6 | mos_ff, res_bcs, cap_bcs, vdd=3.6, dvdd=1.2, .temp 85, ramp=10u, netlist xmp2 w=0.8u | pass |
| lshift_powerup | sf | -40 | 1.2 | 3.6 | 100n | - | - | - | - | - | - | - | 7.8e-10 | 3.6 | 7.79e-10 | 3.6 | mos_sf, res_typ, cap_typ, vdd=3.6, dvdd=1.2, .temp -40, ramp=100n | pass |
| lshift_powerup | sf | 85 | 1.2 | 3.6 | 1u | - | - | - | - | - | - | - | 0.224 | 4.61e-08 | 4.61e-08 | 3.6 | mos_sf, res_typ, cap_typ, vdd=3.6, dvdd=1.2, .temp 85, ramp=1u, netlist xmn5 removed | fail |
| lshift_powerup | sf | 85 | 1.2 | 3.6 | 1u | - | - | - | - | - | - | - | 4.61e-08 | 3.6 | 4.61e-08 | 3.6 | mos_sf, res_typ, cap_typ, vdd=3.6, dvdd=1.2, .temp 85, ramp=1u, netlist xmp2 w=0.8u | pass |
| lshift_powerup | sf | 85 | 1.2 | 3.6 | 10u | - | - | - | - | - | - | - | 0.248 | 4.61e-08 | 4.61e-08 | 3.6 | mos_sf, res_typ, cap_typ, vdd=3.6, dvdd=1.2, .temp 85, ramp=10u, netlist xmn5 removed | fail |
| lshift_powerup | sf | 85 | 1.2 | 3.6 | 10u | - | - | - | - | - | - | - | 4.61e-08 | 3.6 | 4.61e-08 | 3.6 | mos_sf, res_typ, cap_typ, vdd=3.6, dvdd=1.2, .temp 85, ramp=10u, netlist xmp2 w=0.8u | pass |
| lshift_powerup | fs | -40 | 1.2 | 3.6 | 1u | - | - | - | - | - | - | - | 0.158 | 1.16e-11 | 1.13e-11 | 3.6 | mos_fs, res_typ, cap_typ, vdd=3.6, dvdd=1.2, .temp -40, ramp=1u, netlist xmn5 removed | fail |
| lshift_powerup | fs | -40 | 1.2 | 3.6 | 1u | - | - | - | - | - | - | - | 1.38e-11 | 3.6 | 1.13e-11 | 3.6 | mos_fs, res_typ, cap_typ, vdd=3.6, dvdd=1.2, .temp -40, ramp=1u, netlist xmp2 w=0.8u | pass |
| lshift_powerup | fs | -40 | 1.2 | 3.6 | 10u | - | - | - | - | - | - | - | 0.186 | 1.22e-11 | 1.12e-11 | 3.6 | mos_fs, res_typ, cap_typ, vdd=3.6, dvdd=1.2, .temp -40, ramp=10u, netlist xmn5 removed | fail |
| lshift_powerup | fs | -40 | 1.2 | 3.6 | 10u | - | - | - | - | - | - | - | 1.28e-11 | 3.6 | 1.13e-11 | 3.6 | mos_fs, res_typ, cap_typ, vdd=3.6, dvdd=1.2, .temp -40, ramp=10u, netlist xmp2 w=0.8u | pass |
| lshift_powerup | fs | 85 | 1.2 | 3.6 | 100n | - | - | - | - | - | - | - | 9.89e-09 | 3.6 | 9.88e-09 | 3.6 | mos_fs, res_typ, cap_typ, vdd=3.6, dvdd=1.2, .temp 85, ramp=100n | pass |
