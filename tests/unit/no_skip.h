// ============================================================================
// no_skip.h   a skipped test case fails
// ============================================================================
#pragma once

#include <gtest/gtest.h>

// ctest counts a skipped case as not run and passes CI without it, and its
// skip expression cannot be taken off the discovered entries, so a skip is
// made a failure that names itself. Every test file gets this through the
// precompiled header.
#undef GTEST_SKIP
#define GTEST_SKIP() GTEST_FAIL() << "a skip is never a pass: "
