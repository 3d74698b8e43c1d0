# Template deck speed

The template deck (decks/sentry_template.lydrc) checks a cell against the row template only, so it must run in a small fraction of the time of the kit's own DRC. The aim is a tenth of the kit's DRC time on the 84 cells of sg13g2_stdcell.

## Run of 2026-12-19, 8 cores

Every command below was run once, one after the other, in a single script on a machine where `nproc` gives 8. The times are wall-clock times taken with `date` around each command. The load average was 1.5 when the script started, and other work may have run on the machine at the same time.

| run | wall time (s) | share of the kit's DRC time |
|---|---|---|
| `sentry qa`, 1 worker | 6.30 | 0.063 |
| `sentry qa`, default workers (4) | 5.55 | 0.055 |
| plain `klayout` deck run | 6.22 | 0.062 |
| kit DRC, `run_drc.py --no_density` | 100.3 | 1 |

The commands were the following. `sentry qa` was run as `$PYTHON_EXE -m libsentry qa`, which is the same code. DIR stands for a scratch folder outside the repository, a new one for each run.

    $PYTHON_EXE -m libsentry qa --gds $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds --lef $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef --report-only --workers 1 --report DIR
    $PYTHON_EXE -m libsentry qa --gds $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds --lef $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef --report-only --report DIR
    klayout -b -r decks/sentry_template.lydrc -rd gds=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds -rd lef=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef -rd template=template/sg13g2_sentry.yaml -rd report=DIR/report.lyrdb
    $PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=kit_row.gds --no_density --run_dir=DIR

run_drc.py takes a GDS with a single top cell and stops on one with several unless `--topcell` names one. The kit's GDS holds 84 top cells, so kit_row.gds was written to /tmp with klayout.db. Its one top cell, kit_row, places the 84 cells abutted in a single row, in the order of their names, prBoundary against prBoundary.

All three deck runs gave the same 424 findings, compared message by message. The kit's DRC exited with status 1 and reported NW.b, NW.d, pSD.b and pSD.k on kit_row. These violations were not analysed, and they do not bear on the time.

Starting KLayout takes most of each deck run on this machine. In the same session, `klayout -b -r` on a script that prints one line took 4.05 s to 4.27 s over three runs. Each worker of `sentry qa` starts its own KLayout, so four workers save little on 84 cells. All three deck runs are below a tenth of the kit's DRC time.

## Kit findings checked from coordinates

The findings of the kit run in doc/kit_template_findings.md were checked for one cell of each rule that finds anything on the kit. The shapes were read from the kit's GDS with klayout.db and the pins from the LEF text, and compared with the numbers of template/sg13g2_sentry.yaml. All coordinates are in um.

| rule | findings on the kit | checked from coordinates | cell |
|---|---|---|---|
| TPL.nwell | 21 | 1 | sg13g2_o21ai_1 |
| TPL.psd | 47 | 2 | sg13g2_buf_1 |
| TPL.tap | 59 | 5 | sg13g2_a21oi_1, sg13g2_fill_1 |
| TPL.pin_on_track | 259 | 2 | sg13g2_inv_1 |
| TPL.pin_reach | 38 | 1 | sg13g2_or2_1 |

TPL.nwell on sg13g2_o21ai_1. The prBoundary is (0, 0; 2.4, 3.78), so the template puts the NWell at (-0.24, 1.75; 2.64, 4.17). The GDS NWell is (-0.24, 1.75; 2.69, 4.17), which reaches 0.05 further right. The finding holds.

TPL.psd on sg13g2_buf_1. The prBoundary is (0, 0; 1.92, 3.78), so the template puts pSD from x = -0.07 to 1.99, over y = -0.18 to 0.18 and y = 1.76 to 3.60. The two GDS boxes are (-0.065, -0.18; 1.99, 0.18) and (-0.065, 1.76; 1.99, 3.6). Each starts 0.005 right of the template edge, which gives the two findings. Both hold.

TPL.tap on sg13g2_a21oi_1. The cell is 2.4 wide, five sites, so the template needs a 0.16 contact centred at x = 0.24, 0.72, 1.20, 1.68 and 2.16 on each tap. The ptap at y = 0 has all five. The only contact on the ntap is (2.08, 3.70; 2.24, 3.86), centred at x = 2.16, so the contacts at x = 0.24, 0.72, 1.20 and 1.68 are missing. The four findings hold. On sg13g2_fill_1 the ptap Activ (0, -0.15; 0.48, 0.15) is as the template has it, and an Activ box (0.16, 0.15; 0.32, 1.03) joins it from above. The deck compares all Activ within 0.2 of the strip, so this box is reported as a difference of the strip, which is what the rule is written to do.

TPL.pin_on_track on sg13g2_inv_1. The Y label is on Metal1.text (8/25) at (0.98, 1.69). The nearest Metal2 track is at x = 0.96 and the nearest Metal1 track at y = 1.68, so the label is on no crossing. The A label is at (0.48, 1.68), on a crossing, and the LEF gives pin A as RECT 0.31 1.52 0.625 1.85. Its narrow side is the x side, 0.315 wide and centred at 0.4675, which is 0.0125 off the track as reported. Both findings hold.

TPL.pin_reach on sg13g2_or2_1, pin B. The LEF gives RECT 0.84 2.13 1.08 2.65 and RECT 0.625 2.13 1.08 2.37. A Via1 landing on Metal1 is 0.21 by 0.29 in either orientation. Only the Metal2 track at x = 0.96 crosses the pin. At y = 2.52 an upright landing reaches y = 2.665, above the top at 2.65, and a turned one spans x = 0.815 to 1.105, wider than the pin. At y = 2.10 either landing reaches below the bottom at 2.13. No access point exists, so the finding holds.

Every finding that was checked holds, and no false alarm of the deck was found. The other 413 findings were not checked from coordinates. TPL.height, TPL.width, TPL.site, TPL.boundary, TPL.rail, TPL.double_rails and TPL.label find nothing on the kit, so there was nothing to check for them.
