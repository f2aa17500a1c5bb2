set gemel_instances [get_cells -filter "ref_name =~ gemel_*" *]

# global_connect skips dont_touch instances and would leave the gemel cells' supply pins
# open, so the flag is lifted while they are joined to the power nets.
unset_dont_touch $gemel_instances
global_connect
set_dont_touch $gemel_instances
