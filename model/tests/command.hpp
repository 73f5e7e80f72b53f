// Measurement command test helpers
#pragma once

#include <cstdio>
#include <fstream>
#include <sstream>
#include <string>
#include <sys/wait.h>
#include <vector>

#include "check.hpp"

// Each test program uses some of these helpers, so they are inline to keep the unused ones quiet.
namespace {

std::string command_path;
std::string folder;

// Write a file into the test folder and return its path
inline std::string write_file(const std::string& name, const std::string& text)
{
    std::string path = folder + "/" + name;
    std::ofstream(path) << text;
    return path;
}

inline std::string read_file(const std::string& path)
{
    std::ifstream file(path);
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

struct Outcome {
    int status;
    std::string output;
};

// Run the command and collect its stdout and exit code
inline Outcome run_command(const std::string& arguments)
{
    if (command_path.empty())
        throw TestFailure("no path to lanemeasure given");
    std::string line = command_path + " " + arguments + " 2>/dev/null";
    FILE* pipe = popen(line.c_str(), "r");
    if (!pipe)
        throw TestFailure("cannot run " + line);
    std::string output;
    char buffer[256];
    while (std::fgets(buffer, sizeof buffer, pipe))
        output += buffer;
    int status = pclose(pipe);
    return {WIFEXITED(status) ? WEXITSTATUS(status) : -1, output};
}

// Read the first "name = number" line of the output
inline double figure(const std::string& output, const std::string& name)
{
    std::istringstream lines(output);
    std::string line;
    std::string prefix = name + " = ";
    while (std::getline(lines, line))
        if (line.rfind(prefix, 0) == 0)
            return std::stod(line.substr(prefix.size()));
    throw TestFailure("no figure " + name + " in: " + output);
}

// Check that each command line fails with exit code 2 and prints no figure
inline void check_failures(const std::vector<std::string>& argument_lists)
{
    for (const std::string& arguments : argument_lists) {
        Outcome failed = run_command(arguments);
        if (failed.status != 2 || !failed.output.empty())
            throw TestFailure("'" + arguments + "' gave exit " + std::to_string(failed.status));
    }
}

// Run every test with the command's path from the first argument
inline int run_command_tests(const std::string& name, int argc, char** argv)
{
    if (argc > 1)
        command_path = argv[1];
    return run_tests(name, folder);
}

}  // namespace
