# Every SPEF of the CI sample, written afresh by sheets, holds each coupling
# cap in both nets with the same value, and each total is its caps' sum.
set(out "${WORK}/spef_sample")
file(REMOVE_RECURSE "${out}")

execute_process(COMMAND ${XTALK} sheets --list tests/cases/ci.list --out ${out}
                RESULT_VARIABLE status OUTPUT_VARIABLE text ERROR_VARIABLE errors)
if(NOT status EQUAL 0)
    message(FATAL_ERROR "xtalk sheets failed (${status}):\n${text}${errors}")
endif()

execute_process(COMMAND ${XTALK} spef-check --list tests/cases/ci.list --folder ${out}
                RESULT_VARIABLE status OUTPUT_VARIABLE text ERROR_VARIABLE errors)
message("${text}${errors}")
if(NOT status EQUAL 0)
    message(FATAL_ERROR "xtalk spef-check failed (${status})")
endif()
if(NOT text MATCHES "spef_unreciprocal_caps = 0\n" OR NOT text MATCHES "spef_total_mismatches = 0\n")
    message(FATAL_ERROR "spef-check passed without its figures")
endif()
