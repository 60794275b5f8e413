# sampling_skew, attempt 1

Row: main sampling instant minus the aux tap-0 instant, modulo the reference period, each with
its track path's phase at 3.2 GHz, within -26 to +26 ps at every corner.

Runs: `signoff sim signoff/leanlock.toml skew --corner CORNER`, skew bench, schematic, with the
refbuf whose track window ends on tap0 through a copy of the aux tap path, its bus carrying 5
idle tri-state outputs, and the antiphase dummy track-and-hold in sspd. The ss run stopped in its
analysis (its hold edges fell outside the window the bench then searched); the ss figures below
come from the same run's waveforms analysed by the corrected bench code. The first ff run placed
its two drive phases 22 degrees apart (a sign error in the bench, since fixed) and gave no figure;
the ff figures are from the run after the fix.

| Corner | Main hold edge after tap0, ps | Main instant from it, ps | Aux hold edge after tap0, ps | Aux instant from it, ps | Skew, ps |
|---|---|---|---|---|---|
| tt | 358.6 | +16.1 | 459.1 | -71.3 | -13.1 |
| ss | 500.0 | +26.1 | 670.1 | -64.3 | -79.7 |
| ff | 282.8 | -0.5 | 327.2 | -60.5 | +15.7 |

With the whole aux bus load on the copy (15 idle outputs) the skew was +111 ps at tt. The main
switch turns off through its bootstrap after trk_n crosses mid-rail, and its hold node lags the
buffer, while the aux pfets turn off early in the sampler clock's edge; together the main sample
falls about 90 ps after the aux one on matched gate paths, and that offset hardly changes with
the corner. The copy's lighter bus removes it at tt, but a bus delay grows by about 45 % at ss,
so the trim overshoots there and falls short at ff.

Next: remove the offset where it arises rather than with a gate delay, so that the two paths can
stay matched: turn the main switch off from the nand2_4 edge as directly as the aux pfets are
(sspd), or move the aux sampling instant to the end of its clock edge (aux). Failing that, the
decoder table can be generated for the measured skew of each corner.
