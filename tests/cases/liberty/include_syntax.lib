/* The error is in include_broken.lib, which this file includes */
library (include_syntax) {
  include_file (include_broken.lib);
}
