# The taps drive no net, so the floorplan's dead-logic removal would drop them.
set_dont_touch [get_cells tap_*]
