* ----------------------------------------------------------------------------
* nomodels.lib    Empty model library for cells without devices
* ----------------------------------------------------------------------------
.lib tt
.endl tt
