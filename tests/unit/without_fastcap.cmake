# A bench that runs FastCap2 (COMMAND: second-solver or capacitance) fails,
# naming the cause, when FastCap2's interpreter is missing or lacks fastcap2,
# and writes no report.
set(work "${WORK}/${COMMAND}_without_fastcap")
file(REMOVE_RECURSE "${work}")
file(MAKE_DIRECTORY "${work}")

# a real interpreter in a virtual environment of its own, without fastcap2
execute_process(COMMAND ${PYTHON} -m venv --without-pip "${work}/bare" RESULT_VARIABLE status)
if(NOT status EQUAL 0)
    message(FATAL_ERROR "cannot make a bare virtual environment with ${PYTHON}")
endif()

function(expect_failure python pattern)
    execute_process(COMMAND ${XTALK} ${COMMAND} --python ${python} --report "${work}/report.md" --work "${work}/run"
                    WORKING_DIRECTORY ${ROOT} RESULT_VARIABLE status OUTPUT_VARIABLE output ERROR_VARIABLE errors)
    if(status EQUAL 0)
        message(FATAL_ERROR "${COMMAND} passed with ${python}:\n${output}")
    endif()
    if(NOT errors MATCHES "${pattern}")
        message(FATAL_ERROR "${COMMAND} with ${python} did not say '${pattern}':\n${errors}")
    endif()
    if(EXISTS "${work}/report.md")
        message(FATAL_ERROR "${COMMAND} wrote a report with ${python}")
    endif()
endfunction()

expect_failure("${work}/missing/bin/python" "missing or not executable")
expect_failure("${work}/bare/bin/python" "fastcap2 2.1 is not importable")
