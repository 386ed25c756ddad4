// ============================================================================
// switch_factor.cpp   switch factor candidates and loop capacitance
// ============================================================================
#include "bus/switch_factor.h"
