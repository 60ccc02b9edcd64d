.include ../cells/aaf.spice
.include ../cells/aaf_core.spice
.include ../cells/aaf_ota.spice
.include ../cells/aaf_input.spice
.include ../cells/aaf_output.spice
.include ../cells/aaf_comp.spice
.include ../cells/aaf_bias.spice
.include ../cells/aaf_range.spice
.include ../cells/aaf_rails.spice
