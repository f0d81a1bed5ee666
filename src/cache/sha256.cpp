// SHA-256 digests
#include "cache/sha256.h"

#include "base/error.h"

#include <openssl/evp.h>

#include <array>
#include <fstream>
#include <memory>
#include <stdexcept>
#include <system_error>

namespace ugli {

namespace {

class Hasher {
public:
    Hasher() : context_(EVP_MD_CTX_new(), EVP_MD_CTX_free)
    {
        if (!context_ || EVP_DigestInit_ex(context_.get(), EVP_sha256(), nullptr) != 1)
            throw std::runtime_error("OpenSSL could not start a SHA-256 digest");
    }

    void update(const char* data, std::size_t size)
    {
        if (EVP_DigestUpdate(context_.get(), data, size) != 1)
            throw std::runtime_error("OpenSSL could not update a SHA-256 digest");
    }

    std::string hex()
    {
        std::array<unsigned char, EVP_MAX_MD_SIZE> digest{};
        unsigned int size = 0;
        if (EVP_DigestFinal_ex(context_.get(), digest.data(), &size) != 1)
            throw std::runtime_error("OpenSSL could not finish a SHA-256 digest");

        static const char digits[] = "0123456789abcdef";
        std::string text;
        text.reserve(2 * size);
        for (unsigned int i = 0; i < size; ++i) {
            text.push_back(digits[digest[i] >> 4]);
            text.push_back(digits[digest[i] & 0x0f]);
        }
        return text;
    }

private:
    std::unique_ptr<EVP_MD_CTX, decltype(&EVP_MD_CTX_free)> context_;
};

}  // namespace

std::string sha256_hex(const std::string& bytes)
{
    Hasher hasher;
    hasher.update(bytes.data(), bytes.size());
    return hasher.hex();
}

std::string sha256_file(const std::filesystem::path& path)
{
    std::error_code error;
    if (!std::filesystem::is_regular_file(path, error))
        throw InputError("missing file " + path.string());

    std::ifstream stream(path, std::ios::binary);
    if (!stream)
        throw InputError("cannot read " + path.string());

    // Hash in blocks
    Hasher hasher;
    std::array<char, 1 << 16> block{};
    while (stream) {
        stream.read(block.data(), block.size());
        hasher.update(block.data(), static_cast<std::size_t>(stream.gcount()));
    }
    if (stream.bad())
        throw InputError("read error in " + path.string());
    return hasher.hex();
}

}  // namespace ugli
