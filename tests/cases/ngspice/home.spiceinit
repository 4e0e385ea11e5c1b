* ==============================================================================
*  home.spiceinit   User init file placed in HOME
* ==============================================================================
echo home init was read
set ngbehavior=ps
