# ccache launcher of the project and of its cache test

# Paths are hashed relative to the source root, so a fault build in signoff's
# copy finds the main build's objects when its build folder lies at the same
# depth (tests/faults/build-fault). The locale stays out of the hash, because
# signoff gives the fault builds LC_CTYPE=C.UTF-8 when it starts without one.
find_program(CCACHE_PROGRAM ccache)
if(CCACHE_PROGRAM)
  set(CMAKE_CXX_COMPILER_LAUNCHER ${CCACHE_PROGRAM} base_dir=${PROJECT_SOURCE_DIR} sloppiness=locale)
endif()
