// Checks of a schematic against the kit before anything is planned.
#pragma once
#include "tech/cdl.h"
#include "tech/kit_models.h"

namespace bs {

// Every device a kit MOS (BS-210), its finger width w/ng (BS-211) and length (BS-212) within
// the valid range its model file states; every net with two terminals or more, a port
// counting as one (BS-213 for a device's net, BS-214 for a port on no device). Each message
// names the CDL file and line.
void check_netlist(const Subckt& sc, const KitModels& models);

}  // namespace bs
