# The model bench stopped on its own unsettled step, so the TDC fault on the jitter row went uncaught

In the CI run of commit 70ff2b7 the fault `tdc_stage_default_width_jitter` failed: "no item of spec:jitter went from pass to fail", because the patched copy's model bench exited with an error at ss and at two other corners and so printed no jitter there. With the TDC stage slip's wide zero bin, the model's own phase step from its presets, or one of the fit's uncertainty cases, ended outside the settling band, and the settling time raised an error that ended the whole bench before the jitter estimate. At tt the step settled and the patched copy read 18.24 ps, over the 15 ps limit.

Fix. A run that ends outside the band raises its own kind of error (`stepmetrics.NotSettled`). The model bench then prints `step_settles = 0`, says why the step's settling, overshoot and moves are not given, and goes on to the jitter and the cold start; otherwise it prints `step_settles = 1`. The project's own row `model_step_settles` (at least 1, at the five corners) holds the step that the bench used to hold by stopping, so an unsettled step still fails CI. A garbled trace still raises an error that ends the bench (`tests/test_model_stepmetrics.py`).

The patched copy's model bench at ss on this change (`signoff sim` on a copy outside CI) now runs to its end: `step_settles = 0`, and the jitter 16.50 ps against the 15 ps limit, so the fault moves the jitter row from pass to fail at ss as well as at tt.
