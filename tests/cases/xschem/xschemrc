# A deliberate test case: the library path of the xschem run in tests/symbol.rs, which
# finds tia.sym beside this file and lab_pin.sym among xschem's own devices
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]
