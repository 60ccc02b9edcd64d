.subckt aaf_core vdd vss ibias inp inn out x c1s c2s fast
xota vdd vss ibias inp inn out aaf_ota
xrange vdd vss ibias x inp out c1s c2s fast aaf_range
.ends aaf_core
