# Umdril block floorplan hook

# Keep every net as written, so that no repair step buffers it or removes its driver
# Instances are left unmarked, because global_connect skips dont_touch instances
# and the power grid would then reach no cell's supply pins.
set_dont_touch [get_nets *]
