// Attribute tree: file reading and lookups
#include "liberty/library.h"
#include "liberty_parser.hpp"

#include <cerrno>
#include <charconv>
#include <cstdio>
#include <cstring>
#include <memory>

#include <sys/stat.h>

namespace huceff::liberty {

std::string place_text(const Location& where) {
    if (where.file.empty())
        return "";
    return where.file + ":" + std::to_string(where.line) + ":" + std::to_string(where.column) + ": ";
}

std::string number_text(double number) {
    char text[32];
    auto result = std::to_chars(text, text + sizeof text, number);
    return std::string(text, result.ptr);
}

ReadError::ReadError(const Location& where_, const std::string& message)
    : std::runtime_error(place_text(where_) + message), where(where_) {}

const Attribute* Group::find_attribute(const std::string& name) const {
    for (const Attribute& attribute : attributes)
        if (attribute.name == name)
            return &attribute;
    return nullptr;
}

std::vector<const Group*> Group::find_groups(const std::string& type_) const {
    std::vector<const Group*> found;
    for (const Group& group : groups)
        if (group.type == type_)
            found.push_back(&group);
    return found;
}

Group read_tree(const std::string& path) {
    const Location file_start{path, 0, 0};
    std::unique_ptr<std::FILE, int (*)(std::FILE*)> file(std::fopen(path.c_str(), "rb"), &std::fclose);
    if (!file)
        throw ReadError(file_start, std::string("cannot open: ") + std::strerror(errno));

    // Size, then one read into a buffer with the scanner's two closing NULs
    struct stat status {};
    if (fstat(fileno(file.get()), &status) != 0)
        throw ReadError(file_start, std::string("cannot read: ") + std::strerror(errno));
    if (!S_ISREG(status.st_mode))
        throw ReadError(file_start, "not a regular file");

    const std::size_t size = static_cast<std::size_t>(status.st_size);
    std::unique_ptr<char[]> buffer(new char[size + 2]);
    std::size_t got = std::fread(buffer.get(), 1, size, file.get());
    if (got != size || std::ferror(file.get()))
        throw ReadError(file_start, std::string("cannot read: ") + std::strerror(errno));
    buffer[size] = 0;
    buffer[size + 1] = 0;
    file.reset();

    return detail::parse_buffer(buffer.get(), size, path);
}

Group read_tree_text(const std::string& text, const std::string& name) {
    std::unique_ptr<char[]> buffer(new char[text.size() + 2]);
    std::memcpy(buffer.get(), text.data(), text.size());
    buffer[text.size()] = 0;
    buffer[text.size() + 1] = 0;
    return detail::parse_buffer(buffer.get(), text.size(), name);
}

Library read_library(const std::string& path) {
    return build_library(read_tree(path));
}

}  // namespace huceff::liberty
