#pragma once

#include "tests/meas/check.hpp"

#include "model/error.hpp"

#include <string>

template <typename Body>
void expect_model_error(const char* file, int line, const char* text, Body body)
{
    try {
        body();
    } catch (const model::ModelError&) {
        return;
    }
    check::fail(file, line, std::string("no ModelError from ") + text);
}

#define CHECK_MODEL_ERROR(expression) \
    expect_model_error(__FILE__, __LINE__, #expression, [&] { (void)(expression); })
