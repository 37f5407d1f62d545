// Whole-file writes that leave no partial file behind
#pragma once

#include <cerrno>
#include <cstdio>
#include <cstring>
#include <filesystem>
#include <stdexcept>
#include <string>

#include <unistd.h>

namespace huceff {

// Writes under a temporary name, then renames over the target. The target folder must exist,
// and it is not created. Throws std::runtime_error naming the path.
inline void replace_file(const std::string& path, const std::string& text) {
    std::filesystem::path folder = std::filesystem::path(path).parent_path();
    if (folder.empty())
        folder = ".";
    std::error_code error;
    if (!std::filesystem::is_directory(folder, error))
        throw std::runtime_error("cannot write " + path + ": folder " + folder.string() + " does not exist");

    const std::string temporary = path + ".tmp." + std::to_string(getpid());
    auto give_up = [&](const std::string& step, int code) {
        std::remove(temporary.c_str());
        throw std::runtime_error("cannot write " + path + ": " + step + ": " + std::strerror(code));
    };

    // Temporary file, then rename over the target
    std::FILE* file = std::fopen(temporary.c_str(), "wb");
    if (!file)
        give_up("open " + temporary, errno);
    bool written = std::fwrite(text.data(), 1, text.size(), file) == text.size() && std::fflush(file) == 0;
    int write_error = errno;
    if (std::fclose(file) != 0 && written) {
        written = false;
        write_error = errno;
    }
    if (!written)
        give_up("write " + temporary, write_error);
    if (std::rename(temporary.c_str(), path.c_str()) != 0)
        give_up("rename " + temporary, errno);
}

}  // namespace huceff
