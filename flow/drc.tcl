# Design rules on the final layout, fill cells included
read_db $::env(KEDLO_RESULTS)/6_final.odb
drt::check_drc -output_file $::env(KEDLO_DRC_REPORT)
set category [[ord::get_db_block] findMarkerCategory DRC]
if { $category eq "NULL" } {
  error "check_drc left no markers"
}
puts "final violations [$category getMarkerCount]"
