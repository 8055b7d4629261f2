#pragma once

#include <string>

namespace fawave::spice {

// KIT START-UP FILE
// The kit's libs.tech/combined/spinit asks to be copied as .spiceinit where ngspice runs. It sets
// the compatibility mode (ngbehavior=hsa) under which the combined models pick the kit's bins, so
// every run folder takes its lines as they are, never a retyped copy.
std::string kit_spinit(const std::string& kit_root);

// the spinit's text, then one OpenMP thread; a missing or unreadable spinit throws naming its path
std::string init_text(const std::string& kit_root);

// FOLDER/.spiceinit holding `text`; the folder is made where missing
void write_init(const std::string& folder, const std::string& text);

}  // namespace fawave::spice
