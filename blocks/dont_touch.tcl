set gemel_instances [get_cells -filter "ref_name =~ gemel_*" *]
if { [llength $gemel_instances] == 0 } {
  error "no gemel instance in $::env(DESIGN_NAME)"
}

# Repair may swap a gemel cell for the kit's cell of the same pins and function, so every
# gemel instance is fixed before the first repair step. The flag is kept in the database.
set_dont_touch $gemel_instances
puts "dont_touch set on [llength $gemel_instances] gemel instances"
