Plots
=====

Each plot is written by ``make plots`` from the wrdata files of the runs below,
with the stage extracted from its layout (``make extract``).

kobclk_gain_codes.png
    ``signoff sim signoff/kobclk.toml tuning swing --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 8 --out build/plots/corners``, corner tt, 2026-12-25 17:45.

kobclk_fpeak_codes.png
    ``signoff sim signoff/kobclk.toml tuning swing --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 8 --out build/plots/corners``, corner tt, ss_hot, ss_cold, ff_cold, 2026-12-25 17:45.

kobclk_clock_worst.png
    ``signoff sim signoff/kobclk.toml tuning swing --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 8 --out build/plots/corners``, corner ss_cold, 2026-12-25 17:47.

kobclk_ripple.png
    ``signoff sim signoff/kobclk.toml ripple --corner tt -j 8 --out build/plots/ripple``, corner tt, 2026-12-25 18:00.
