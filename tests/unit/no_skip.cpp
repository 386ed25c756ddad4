// ============================================================================
// no_skip.cpp   probe of the skip that fails
// ============================================================================
#include "no_skip.h"

// Registered apart from the other cases; its ctest entry requires it to fail
TEST(SkipProbe, SkipFailsTheCase)
{
    GTEST_SKIP() << "probe of the skipped case";
}
