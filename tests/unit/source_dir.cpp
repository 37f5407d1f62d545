// Source root of the lookup tests
#include "source_dir.h"

const char* const huceff_source_dir = HUCEFF_SOURCE_DIR;
