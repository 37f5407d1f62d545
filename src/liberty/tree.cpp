// Attribute tree: file reading and lookups
#include "liberty/library.h"
#include "liberty_parser.hpp"

#include <cerrno>
#include <charconv>
#include <cstdio>
#include <cstring>
#include <filesystem>
#include <memory>
#include <string_view>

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

namespace {

// The whole file with the scanner's two closing NULs, or an error at the given place. An
// included file gets the opening of a group before it and the closing brace on a line of its own.
std::unique_ptr<char[]> load(const std::string& path, const Location& where, const std::string& error_prefix,
                             std::string_view opening, std::size_t& size) {
    std::unique_ptr<std::FILE, int (*)(std::FILE*)> file(std::fopen(path.c_str(), "rb"), &std::fclose);
    if (!file)
        throw ReadError(where, error_prefix + "cannot open: " + std::strerror(errno));

    struct stat status {};
    if (fstat(fileno(file.get()), &status) != 0)
        throw ReadError(where, error_prefix + "cannot read: " + std::strerror(errno));
    if (!S_ISREG(status.st_mode))
        throw ReadError(where, error_prefix + "not a regular file");

    const std::size_t file_size = static_cast<std::size_t>(status.st_size);
    const std::size_t closing = opening.empty() ? 0 : 2;
    std::unique_ptr<char[]> buffer(new char[opening.size() + file_size + closing + 2]);
    std::memcpy(buffer.get(), opening.data(), opening.size());
    char* text = buffer.get() + opening.size();
    std::size_t got = std::fread(text, 1, file_size, file.get());
    if (got != file_size || std::ferror(file.get()))
        throw ReadError(where, error_prefix + "cannot read: " + std::strerror(errno));

    size = opening.size() + file_size;
    if (closing) {
        if (file_size == 0 || text[file_size - 1] != '\n')
            buffer[size++] = '\n';
        buffer[size++] = '}';
    }
    buffer[size] = 0;
    buffer[size + 1] = 0;
    return buffer;
}

std::string canonical(const std::string& path) {
    std::error_code error;
    std::filesystem::path full = std::filesystem::weakly_canonical(path, error);
    return error ? path : full.string();
}

}  // namespace

Group read_tree(const std::string& path) {
    std::size_t size = 0;
    std::unique_ptr<char[]> buffer = load(path, Location{path, 0, 0}, "", "", size);
    return detail::parse_buffer(buffer.get(), size, path, {canonical(path)});
}

Group read_tree_text(const std::string& text, const std::string& name) {
    std::unique_ptr<char[]> buffer(new char[text.size() + 2]);
    std::memcpy(buffer.get(), text.data(), text.size());
    buffer[text.size()] = 0;
    buffer[text.size() + 1] = 0;
    return detail::parse_buffer(buffer.get(), text.size(), name, {canonical(name)});
}

namespace detail {

Group read_included(const std::string& name, const Location& where, const std::vector<std::string>& chain) {
    std::filesystem::path path(name);
    if (path.is_relative())
        path = std::filesystem::path(where.file).parent_path() / path;
    const std::string full = canonical(path.string());

    for (const std::string& open : chain)
        if (open == full)
            throw ReadError(where, "include_file " + path.string() + " is already being read (an include cycle)");

    // The statements are read as the body of a group whose opening starts left of column 1, so
    // that the file's own columns stay right
    const std::string_view opening = "include_file () {";
    std::size_t size = 0;
    std::unique_ptr<char[]> buffer = load(path.string(), where, "include_file " + path.string() + ": ", opening, size);
    std::vector<std::string> inner = chain;
    inner.push_back(full);
    return parse_buffer(buffer.get(), size, path.string(), std::move(inner), 1 - static_cast<int>(opening.size()));
}

}  // namespace detail

Library read_library(const std::string& path) {
    return build_library(read_tree(path));
}

}  // namespace huceff::liberty
