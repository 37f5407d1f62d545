// Source root of the lookup tests, defined in source_dir.cpp
#pragma once

extern const char* const huceff_source_dir;
