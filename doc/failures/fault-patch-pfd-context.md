# Planted fault feedback_sampler_on_reference no longer applied

In the CI run at fefefe9 signoff reported the fault feedback_sampler_on_reference as an error: its patch failed to apply. The detector's lock samplers gained an en pin for the power-down (xsr and xsf in circuits/pfd.spice), so the patch's lines and line numbers no longer matched the file.

Fix: the patch was written again from the current circuits/pfd.spice with the same single change (xsf clocked from rsam). Applied to a clean clone, the detector bench at tt read phase_ok_feedback_lead and phase_ok_feedback_lead_2ns as missed (1 against at most 0), so the fault is caught. The patch for converter_enable_high carries no context lines for the same reason.
