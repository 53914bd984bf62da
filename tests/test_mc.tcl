# ----------------------------------------------------------------------------
# test_mc.tcl : samples, differences and flags of the mismatch record
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] lib.tcl]
source [file join $root sweeps mc.tcl]

set values [record::values tests/cases/mc]

# ----------------------------------------------------------------------------
# Samples of a row
# ----------------------------------------------------------------------------

set trim [record::samples $values trim tt]
report samples_corner [expr {$trim eq {1 1.2 2 0.4 3 2.5}}] "got $trim"
report samples_none [expr {[dict size [record::samples $values trim ff_cold]] == 0}] "no ff_cold values"

# ----------------------------------------------------------------------------
# Drain difference
# ----------------------------------------------------------------------------

# sample 2 has no MB drain, so it is left out
set difference [mc::difference [record::samples $values trim_vd_m1 tt] [record::samples $values trim_vd_mb tt]]
report difference_samples [expr {[dict keys $difference] eq {1 3}}] "samples [dict keys $difference]"
report difference_mv [expr {abs([dict get $difference 1] + 7.2) < 1e-9
    && abs([dict get $difference 3] + 10.0) < 1e-9}] "got $difference"

# ----------------------------------------------------------------------------
# Worst samples
# ----------------------------------------------------------------------------

set untrimmed [record::samples $values trim_untrimmed tt]
report worst_magnitude [expr {[mc::worst $untrimmed magnitude] eq {1 -12.5}}] "got [mc::worst $untrimmed magnitude]"
report worst_least [expr {[mc::worst [record::samples $values trim_vd_m1 tt] least] eq {3 0.3200}}] \
    "got [mc::worst [record::samples $values trim_vd_m1 tt] least]"
set codes [record::samples $values trim_code tt]
report worst_distance [expr {[mc::worst $codes {distance 8}] eq {3 0.0}}] "got [mc::worst $codes {distance 8}]"
report worst_rule [expr {[catch {mc::worst $codes largest}] == 1}] "an unknown rule is an error"

# ----------------------------------------------------------------------------
# Flags
# ----------------------------------------------------------------------------

report missing_sample [expr {[mc::missing [record::samples $values trim_vd_mb tt] 4] eq {2 4}}] \
    "got [mc::missing [record::samples $values trim_vd_mb tt] 4]"
report missing_none [expr {[mc::missing $trim 3] eq {}}] "every sample present"
report range_ends [expr {[mc::range_ends $codes] eq {{2 15} {3 0}}}] "got [mc::range_ends $codes]"
report range_inside [expr {[mc::range_ends [record::samples $values trim_code ss_cold]] eq {}}] "code 11 is inside"

finish
