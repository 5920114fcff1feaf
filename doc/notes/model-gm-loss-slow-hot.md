# Model: gm law short at the top codes of slow_hot

## 1 Failure

The first CI run of the second cut (commit a53f234, `.ci/run` on a fresh
clone) failed model_fo at slow_hot with 3.18 % against 3 %, at code 63 in
both ranges. The other corners read 0.23 to 0.67 % in the fit of the gm law
alone. The first cut read 1.55 % at the same place.

## 2 Cause

The model bench's block simulations of the VDTA show gm/IB falling by about
2.7 % from code 48 to code 63 at slow_hot, while the trim law's shape,
K·IB²/(1 + √(1 + 4·c·IB²)), can only rise towards a constant. The fit then
leaves +1.6 % at code 0, -1.5 % at code 32 and +3.0 % at code 63 in gm, which
the filter turns into the same error in fo. Which device bends gm down at the
top codes was not isolated. The pairs run at their largest overdrive there,
and the loads and mirrors of the second cut at lower gm/ID than before.

## 3 Fix

The model's gm law gained a loss term at large overdrive,
gm = K·IB²/(1 + √(1 + 4·c·IB²))/(1 + θ·IB), with θ fitted with K and c on the
same nine codes. The trim law keeps its two-parameter shape, because it is
fitted on the typical process only and must not follow a corner. The CI run of
commit c9a41cc gives θ = 0.0080/µA at slow_hot and 0.0013/µA or less
elsewhere, and model_fo reads 0.25 to 1.01 %. The planted DAC fault still
moves it to 30.9 to 32.5 %.
