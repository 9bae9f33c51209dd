# ----------------------------------------------------------------------------
# xschemrc : SUNCHILL schematic library set-up
# ----------------------------------------------------------------------------

# kit set-up first, then the project's own leaf cells
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]
