.subckt aaf_ota vdd vss ibias inp inn out off
xbias vdd vss ibias tail gp gn biasn biasp out ready off aaf_bias
xinput inp inn tail gn vss aaf_input
xoutput vdd vss gn gp out biasn biasp aaf_output
xcomp out gn gp vss vdd aaf_comp
.ends aaf_ota
