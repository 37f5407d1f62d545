// SHA-256 as in FIPS 180-4
#pragma once

#include <array>
#include <cstdint>
#include <string>
#include <string_view>

namespace huceff {

class Sha256 {
public:
    Sha256();
    void update(std::string_view bytes);
    std::string hex();  // ends the message, so no update may follow

private:
    void compress(const unsigned char* block);

    std::array<std::uint32_t, 8> state_;
    std::array<unsigned char, 64> block_{};
    std::size_t filled_ = 0;  // bytes waiting in block_
    std::uint64_t length_ = 0;  // message bytes so far
    bool finished_ = false;
};

// Digest of one message, as 64 lower-case hex digits
std::string sha256_hex(std::string_view bytes);

}  // namespace huceff
