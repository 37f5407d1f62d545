// SPEF file reading and lookups
#include "spef/spef.h"
#include "spef_parser.hpp"

#include <cerrno>
#include <cstdio>
#include <cstring>
#include <memory>

#include <sys/stat.h>

namespace huceff::spef {

std::string place_text(const Location& where) {
    if (where.file.empty())
        return "";
    return where.file + ":" + std::to_string(where.line) + ": ";
}

std::string unescaped(const std::string& name) {
    std::string text;
    for (size_t i = 0; i < name.size(); ++i) {
        if (name[i] == '\\' && i + 1 < name.size()) ++i;
        text += name[i];
    }
    return text;
}

ReadError::ReadError(const Location& where_, const std::string& message)
    : std::runtime_error(place_text(where_) + message), where(where_) {}

const Net* Spef::find_net(const std::string& name) const {
    for (const Net& net : nets)
        if (net.name == name)
            return &net;
    return nullptr;
}

Spef read_spef(const std::string& path) {
    const Location where{path, 0};
    std::unique_ptr<std::FILE, int (*)(std::FILE*)> file(std::fopen(path.c_str(), "rb"), &std::fclose);
    if (!file)
        throw ReadError(where, std::string("cannot open: ") + std::strerror(errno));

    struct stat status {};
    if (fstat(fileno(file.get()), &status) != 0)
        throw ReadError(where, std::string("cannot read: ") + std::strerror(errno));
    if (!S_ISREG(status.st_mode))
        throw ReadError(where, "not a regular file");

    // The scanner wants two NULs after the text
    const std::size_t size = static_cast<std::size_t>(status.st_size);
    std::unique_ptr<char[]> buffer(new char[size + 2]);
    if (std::fread(buffer.get(), 1, size, file.get()) != size || std::ferror(file.get()))
        throw ReadError(where, std::string("cannot read: ") + std::strerror(errno));
    buffer[size] = 0;
    buffer[size + 1] = 0;
    return detail::parse_buffer(buffer.get(), size, path);
}

Spef read_spef_text(const std::string& text, const std::string& name) {
    std::unique_ptr<char[]> buffer(new char[text.size() + 2]);
    std::memcpy(buffer.get(), text.data(), text.size());
    buffer[text.size()] = 0;
    buffer[text.size() + 1] = 0;
    return detail::parse_buffer(buffer.get(), text.size(), name);
}

}  // namespace huceff::spef
