# project symbols first, then xschem's own devices
set XSCHEM_LIBRARY_PATH [file dirname [file normalize [info script]]]:${XSCHEM_SHAREDIR}/xschem_library
