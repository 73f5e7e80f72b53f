// Measurement input text
#pragma once

#include <string>
#include <vector>

#include "measure.hpp"

namespace measure {

// Fields of a line, split at white space
std::vector<std::string> split(const std::string& line);

// Number of a whole field, failing on trailing text, on overflow or underflow and on a value that is not finite
double parse_number(const std::string& text, const std::string& where);

// Whole number from low to high
int parse_whole(const std::string& text, const std::string& where, int low, int high);

// Whole text of a file
std::string read_text(const std::string& path);

// Parse a file's text, naming the file in any failure of the parse
template <typename Parse>
auto parse_file(const std::string& path, Parse parse) -> decltype(parse(std::string()))
{
    std::string text = read_text(path);
    try {
        return parse(text);
    } catch (const MeasureError& error) {
        throw MeasureError(path + ": " + error.what());
    }
}

// Fields of each line that holds any once its comment from '#' on is dropped, with "line N" for messages
struct Row {
    std::string where;
    std::vector<std::string> fields;
};

std::vector<Row> rows(const std::string& text);

// One number through a printf pattern
std::string format(const char* pattern, double value);

}  // namespace measure
