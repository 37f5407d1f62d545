/* Included by include_cycle.lib, and includes it in turn */
include_file (include_cycle.lib);
