.subckt aaf_core vdd vss ibias inp inn out x c1s c2s fast
xota vdd vss ibias inp inn out off aaf_ota
xrails vdd vss vsw vlo aaf_rails
xrange vss x inp out c1s c2s fast vsw vlo off aaf_range
.ends aaf_core
