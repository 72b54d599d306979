* a model library in the form of the kit's combined one, with sections that the reader must refuse
.lib nokit_unknown_line
.param corner_factor=1
.model nokit_nfet nmos level=1
.endl nokit_unknown_line

.lib nokit_empty
.endl nokit_empty

.lib nokit_open
.param corner_factor=1
