// Paths and file writes shared by the report commands
#include "app/report_files.h"

#include "common/text_file.h"
#include "kit/kit.h"

#include <cstdlib>
#include <filesystem>
#include <stdexcept>

namespace huceff::app {

void write_report(const std::string& path, const std::string& text) {
    std::filesystem::path target(path);
    if (target.has_parent_path())
        std::filesystem::create_directories(target.parent_path());
    replace_file(path, text);
}

std::string shown_kit_path(const std::string& path) {
    const char* root = std::getenv("PDK_ROOT");
    std::string prefix = root && *root ? std::string(root) + "/" : "";
    if (!prefix.empty() && path.rfind(prefix, 0) == 0)
        return "$PDK_ROOT/" + path.substr(prefix.size());
    return path;
}

std::string default_lib_dir(const std::string& corner) {
    return "build/char/" + corner + "/staging";
}

std::string default_kit_lib(const std::string& corner) {
    return kit::kit_path("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__" + corner + ".lib");
}

std::string default_report(const std::string& stem, const std::string& corner) {
    return "reports/" + stem + "_" + corner.substr(0, corner.find('_')) + ".md";
}

}  // namespace huceff::app
