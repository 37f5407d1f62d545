// The message of a call that must throw
#pragma once

#include <exception>
#include <functional>
#include <string>

inline std::string error_of(const std::function<void()>& action) {
    try {
        action();
    } catch (const std::exception& error) {
        return error.what();
    }
    return "no error";
}
