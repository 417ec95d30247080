# The kit's rc takes its variant from PDK, which can name another kit on the
# same PDK_ROOT, so it is pinned before the kit's rc is read.
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
