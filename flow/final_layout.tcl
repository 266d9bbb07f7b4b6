set block [ord::get_db_block]

# router's rule check
drt::check_drc -output_file $::env(REPORTS_DIR)/6_final_drc.rpt
set markers [$block findMarkerCategory DRC]
if { $markers eq "NULL" } {
  error "check_drc left no marker category"
}
utl::metric_int "route__drc_errors" [$markers getMarkerCount]

# the markers are dropped so that they are not written into 6_final.odb
odb::dbMarkerCategory_destroy $markers

# nets without wires
set unrouted 0
foreach net [$block getNets] {
  if { [$net getSigType] ni {SIGNAL CLOCK} } {
    continue
  }
  set pins [expr { [llength [$net getITerms]] + [llength [$net getBTerms]] }]
  if { $pins > 1 && [$net getWire] eq "NULL" } {
    incr unrouted
  }
}
utl::metric_int "route__unrouted_nets" $unrouted
