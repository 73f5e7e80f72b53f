// Measurement input text
#include "text.hpp"

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace measure {

std::vector<std::string> split(const std::string& line)
{
    std::istringstream stream(line);
    std::vector<std::string> fields;
    std::string field;
    while (stream >> field)
        fields.push_back(field);
    return fields;
}

double parse_number(const std::string& text, const std::string& where)
{
    errno = 0;
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        throw MeasureError(where + ": not a number: '" + text + "'");
    return value;
}

int parse_whole(const std::string& text, const std::string& where, int low, int high)
{
    double value = parse_number(text, where);
    if (value != std::floor(value) || value < low || value > high)
        throw MeasureError(where + ": '" + text + "' is not a whole number from " + std::to_string(low) + " to " +
                           std::to_string(high));
    return static_cast<int>(value);
}

std::string read_text(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw MeasureError(path + ": cannot open");
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

std::vector<Row> rows(const std::string& text)
{
    std::vector<Row> result;
    std::istringstream stream(text);
    std::string line;
    std::size_t line_number = 0;
    while (std::getline(stream, line)) {
        ++line_number;
        std::size_t hash = line.find('#');
        if (hash != std::string::npos)
            line.erase(hash);
        std::vector<std::string> fields = split(line);
        if (!fields.empty())
            result.push_back({"line " + std::to_string(line_number), fields});
    }
    return result;
}

std::string format(const char* pattern, double value)
{
    char text[64];
    std::snprintf(text, sizeof text, pattern, value);
    return text;
}

}  // namespace measure
