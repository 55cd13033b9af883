# Set-up on a fresh clone

Two commands of the README failed on a fresh clone of the project.

- `make typ` stopped in signoff with "there is no file build/layout/adder.gds". The target built the netlists and the sequencer, but the testbenches simulate core, adder and otra from their extracted layouts, which only `make layout` drew. CI never saw it, because `make test` draws the layout before the sign-off. `make typ` now depends on a `drawn` target that runs the three Magic scripts, and .ci/run runs `make typ` on its own before `make test`.
- `make model CORNER=ss` and `make datasheet` stopped at `import matplotlib`, because only .ci/run installed Python packages and matplotlib was in none of its lists. The packages now stand in requirements.txt, every make target that runs Python installs them first through a stamp file, and tests/test_imports.py imports the model's report and bench and the plot and measurement scripts, so that a missing package fails CI.
