* ----------------------------------------------------------------------------
* trim_header.spice : corner header for the stand-in cells
* ----------------------------------------------------------------------------
* Hot and at low supply, so the search must set 27 C and 1.8 V itself.

.temp 85
.param vdd=1.62
.param vdd_core=1.62
