// Checks of a schematic against the kit before anything is planned.
#pragma once
#include <set>
#include <string>

#include "tech/cdl.h"
#include "tech/kit_models.h"

namespace bs {

// Every device a kit MOS (BS-210), its finger width w/ng (BS-211) and length (BS-212) within
// the valid range its model file states; every net with two terminals or more, a port
// counting as one (BS-213 for a device's net, BS-214 for a signal port on no device). A
// supply port (`supplies`: the recipe's power and ground pins) may touch no device: the
// template's rail or track still runs through the slice (a down shifter's VDDH). Each
// message names the CDL file and line.
void check_netlist(const Subckt& sc, const KitModels& models, const std::set<std::string>& supplies);

}  // namespace bs
