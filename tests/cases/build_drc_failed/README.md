A build folder as `egtam build` leaves it (`<out>.failed/`) when the layout
failed DRC: every figure sits at its limit (which a failed build would
not have: the report must not count them), the core's DRC found
topmetal1_pin_Offgrid twice. `egtam report` on it must say the block is not
signed off, with the rule and count, meet no row of it and exit non-zero
(tests/test_scope.py).
