# Layout scripts painting over an old cell

The second run of layout/core.tcl gave LVS errors (INP shorted to INN and to OUT) and met1 and met2 spacing errors, after a change that only moved the feedback row's buses. Magic's `load core` had read the core.mag that the first run left in the folder, so the new buses were painted over the old ones.

Each layout script now deletes the .mag files in its folder before `load`, and `make layout` gives each cell its own folder under build/layout, so one script cannot delete another cell's views.
