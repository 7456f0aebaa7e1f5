# The first model misread the squarer table

## What was seen
The first model interpolated the squarer's DC table bilinearly on a vpos × vneg grid. On a table that is an exact square law at its nodes, its 150 mV step came out above the closed form K·g²·∫vin²dt/Cout. The sequencer bench of commit c9a0c39 allowed for up to K·h²/4·30 us/Cout for a grid step h (100 mV on its 50 mV grid), and the model read 63 mV (21%) high at 150 mV. Small amplitudes, which never leave the first grid cells, were misstated by a larger factor.

## Cause
The echo drives the two gates in antiphase, so the model walks the table along its differential diagonal. Bilinear interpolation there follows the chord between two nodes of the parabola, which lies above it by up to k·h²/4 in every cell, and the error does not shrink with the signal.

## Fix
The model bench takes the table on the differential and common-mode axes at the Cc plates, vd = (vpos − vneg)/2 and vc = (vpos + vneg)/2, 17 points of vd from −0.2 to 0.2 V at three values of vc. The model interpolates along vd with a cubic Hermite rule whose end slopes are central differences (Catmull-Rom on the uniform axis), which reproduces a square law exactly, and linearly along vc. It scales the table so that its curvature at the origin is K from the 4 MHz core transient.

On the hand-made square-law table of tests/cases/model_params_sample.txt the 150 mV step now lies 0.3% below the closed form, the share of the residual current's slope (seq bench, `make seq`). On the extracted core at tt the model gives 298.64 mV against the transistor channel's 298.61 mV (`signoff sim signoff/kenit.toml model --corner tt --samples 0`, commit 17975d9).
