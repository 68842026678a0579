# ci: the own tests beside the sign-off

A clean-clone run of .ci/run at commit a19ba16, with the own tests beside the sign-off, was red:
the step bench started before the own tests had built the model's osdi files (missing cp.osdi),
the load made the power run take 5527 s and left the cycles run at ff_cold unfinished at its time-out,
and fvc at ss_hot stopped on an error in its divider_120 deck. The own tests run before the
sign-off again until the sign-off's benches build what they need themselves.
