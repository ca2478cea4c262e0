# The source digest moves when one input file changes, and does not depend on
# where the tree lies.
set(work "${WORK}/source_hash_test")
file(REMOVE_RECURSE "${work}")
foreach(copy first second)
    file(WRITE "${work}/${copy}/src/a.cpp" "int a = 1;\n")
    file(WRITE "${work}/${copy}/src/b.h" "#pragma once\n")
endforeach()

function(digest root out)
    execute_process(COMMAND ${CMAKE_COMMAND} -DOUT=${root}/out.h -DNAME=DIGEST -DROOT=${root}
                            "-DFILES=${root}/src/a.cpp|${root}/src/b.h" -P ${SCRIPT}
                    RESULT_VARIABLE status)
    if(NOT status EQUAL 0)
        message(FATAL_ERROR "source_hash.cmake failed on ${root}")
    endif()
    file(READ ${root}/out.h text)
    set(${out} "${text}" PARENT_SCOPE)
endfunction()

digest(${work}/first one)
digest(${work}/second two)
if(NOT one STREQUAL two)
    message(FATAL_ERROR "digest depends on the folder:\n${one}\n${two}")
endif()

file(WRITE "${work}/second/src/a.cpp" "int a = 2;\n")
digest(${work}/second three)
if(one STREQUAL three)
    message(FATAL_ERROR "digest did not move when a source changed")
endif()

execute_process(COMMAND ${CMAKE_COMMAND} -DOUT=${work}/missing.h -DNAME=DIGEST -DROOT=${work}
                        "-DFILES=${work}/nothing.cpp" -P ${SCRIPT}
                RESULT_VARIABLE status OUTPUT_QUIET ERROR_QUIET)
if(status EQUAL 0)
    message(FATAL_ERROR "a missing source gave a digest")
endif()
